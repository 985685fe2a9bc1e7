* output loads
* outputs at vout through the bench's source, 5 pF at each pin
vo0 h0 0 {vout}
vo1 h1 0 {vout}
vo2 h2 0 {vout}
vo3 h3 0 {vout}
vo4 h4 0 {vout}
vo5 h5 0 {vout}
vo6 h6 0 {vout}
vo7 h7 0 {vout}
ro0 o0 h0 100
ro1 o1 h1 100
ro2 o2 h2 100
ro3 o3 h3 100
ro4 o4 h4 100
ro5 o5 h5 100
ro6 o6 h6 100
ro7 o7 h7 100
co0 o0 0 5p
co1 o1 0 5p
co2 o2 0 5p
co3 o3 0 5p
co4 o4 0 5p
co5 o5 0 5p
co6 o6 0 5p
co7 o7 0 5p
