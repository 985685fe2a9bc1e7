"""Trim cell writer"""
from pathlib import Path

CELL = Path(__file__).resolve().parents[1] / "cells" / "gb_trim.sp"

TEMPLATE = """* gb_trim
* Typed out by scripts/gen_trim.py, which holds each run of repeated units as one line.
.subckt gb_trim VDD VSS VP PWRDN PWRDN_B T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B NB NC

* The units mirror a diode of 63 units, not VP. A 0.5 um PMOS at L=20 carries 1.38 times
* its width share of the 31.5 um branch device, and that ratio moves by 19% from -40 to 125 C.
* copy the core current onto the unit gate line
* The copy feeds the relay directly. A cascode on the section cascode line here closed a
* loop with a second, zero-current state, which a 100 us supply ramp found.
xcopy copy_top VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=16 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ same self-cascoded pair as a core branch, so the ratio holds over corners
xcopy_bottom relay VP copy_top VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=64.6 ps=64.6 $ matched to the core's xmp1c; its drain sits near the core's Y side
xrelay_in relay_mid relay VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=10 ad=1.05 as=1.05 pd=7.6 ps=7.6 $ sink mirror density at 5 uA
xrelay_in_cascode relay NC relay_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ sink cascode density at 5 uA
xrelay_out relay_out_mid relay VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=10 ad=1.05 as=1.05 pd=7.6 ps=7.6 $ matched to xrelay_in
xrelay_out_cascode cascode NC relay_out_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ matched to xrelay_in_cascode
@repeat xgate 63 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 63 units at 5 uA, one LSB each
xgate_cascode bias bias unit_gate VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=63.6 ps=63.6 $ section cascode density, puts every unit drain at unit_gate
xbias_switch bias PWRDN_B cascode VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 5 mV drop at 5 uA

* fixed section, 94 LSB
@repeat xfixed 94 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ unit: W L 10 um^2, sigma 1.6%, one device

* bit 0, 1 LSB
@repeat xbit0 1 bit0 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 1, 2 LSB
@repeat xbit1 2 bit1 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 2, 4 LSB
@repeat xbit2 4 bit2 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 3, 8 LSB
@repeat xbit3 8 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 4, 16 LSB
@repeat xbit4 16 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 5, 32 LSB
@repeat xbit5 32 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Cascodes are 4 um long and at least 3.2 um wide. Shorter or narrower PMOS bins
* show impact ionisation that grows with VSD and compresses the span.
* cascode every section
xfixed_cascode fixed_out cascode fixed VDD sky130_fd_pr__pfet_g5v0d10v5 w=47 l=4 ad=14.1 as=14.1 pd=94.6 ps=94.6 $ 0.5 um per LSB, as every large section
xbit0_cascode bit0_out cascode bit0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=4 ad=0.96 as=0.96 pd=7 ps=7 $ minimum width, denser is harmless at 1 LSB
xbit1_cascode bit1_out cascode bit1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=4 ad=0.96 as=0.96 pd=7 ps=7
xbit2_cascode bit2_out cascode bit2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=4 ad=0.96 as=0.96 pd=7 ps=7
xbit3_cascode bit3_out cascode bit3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 0.5 um per LSB
xbit4_cascode bit4_out cascode bit4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.4 as=2.4 pd=16.6 ps=16.6
xbit5_cascode bit5_out cascode bit5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.8 as=4.8 pd=32.6 ps=32.6

* steer each section to the reference or the dump
xfixed_on fixed_out PWRDN_B NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ full-swing gate, millivolts of drop
xfixed_dump fixed_out PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit0_on bit0_out T0 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit0_dump bit0_out T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit1_on bit1_out T1 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit1_dump bit1_out T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit2_on bit2_out T2 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit2_dump bit2_out T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit3_on bit3_out T3 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit3_dump bit3_out T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit4_on bit4_out T4 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit4_dump bit4_out T4B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit5_on bit5_out T5 NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbit5_dump bit5_out T5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* reference diode for the sinks
xref ref_mid NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=3 as=3 pd=20.6 ps=20.6 $ same as the sink mirror
xref_cascode NB NC ref_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1.5 ad=3 as=3 pd=20.6 ps=20.6 $ same as the sink cascode

* xnc_triode holds the mirror VDS 0.13 to 0.21 V above saturation over corners and codes.
* make NC
xnc_source NC VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.97 l=5 ad=0.591 as=0.591 pd=4.54 ps=4.54 $ about 1.3 uA, a quarter of the branch density
xnc_diode NC NC nc_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1.5 ad=0.375 as=0.375 pd=3.1 ps=3.1 $ sink cascode density
xnc_triode nc_mid NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=14 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ long, so its VDS tracks the mirror overdrive

* hold every node in power-down
xpd_unit_gate unit_gate PWRDN_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ static, so drive is not sized
xpd_bias bias PWRDN_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_nb NB PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_nc NC PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_ref_mid ref_mid PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_nc_mid nc_mid PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_cascode cascode PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_relay relay PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_relay_mid relay_mid PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd_relay_out_mid relay_out_mid PWRDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends
"""


def expand(template):
    """Replace each @repeat line by its numbered instances; the first keeps the comment."""
    lines = []
    for line in template.split("\n"):
        if not line.startswith("@repeat "):
            lines.append(line)
            continue
        _, prefix, count, body = line.split(" ", 3)
        device, _, comment = body.partition(" $ ")
        for index in range(1, int(count) + 1):
            text = f"{prefix}_{index} {device}"
            lines.append(f"{text} $ {comment}" if index == 1 and comment else text)
    return "\n".join(lines)


def main():
    CELL.write_text(expand(TEMPLATE))
    print(f"wrote {CELL}")


if __name__ == "__main__":
    main()
