# supply-current test configuration: the wake and iq decks on the sign-off's cells
include = "signoff/grove_bias.limits.toml"
name = "supply_check"

[spice]
options = "itl1=1000"

[library]
cells = ["gb_core", "gb_trim", "gb_sink", "gb_pdbuf"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "gb_core"
schematic = ["cells/gb_core.sp", "cells/gb_startup.sp"]
layout = "build/gds/gb_core.gds"
parasitics = "c"

[[bench]]
name = "supply"
command = "python3 tests/cases/supply.py"
cell = ["gb_core", "gb_trim", "gb_sink", "gb_pdbuf"]
