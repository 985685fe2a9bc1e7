* PTAT window
* The core's R_PTAT drop is VT ln 8 at its operating point. The window is 25% because mismatch
* alone moves the drop by up to 17% (sigma 4.5% at ss_cold), while a core stuck near zero, in its
* second state or at 0.9 of its current holds at most about 0.6 of VT ln 8.
bvtln8 vtln8 0 v = 8.617333e-5*ln(8)*(temper+273.15)
bptatlow ptat_low 0 v = 0.75*v(vtln8)
bptathigh ptat_high 0 v = 1.25*v(vtln8)
