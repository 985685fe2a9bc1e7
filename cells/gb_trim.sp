* gb_trim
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
xgate_1 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 63 units at 5 uA, one LSB each
xgate_2 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_3 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_4 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_5 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_6 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_7 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_8 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_9 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_10 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_11 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_12 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_13 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_14 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_15 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_16 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_17 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_18 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_19 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_20 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_21 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_22 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_23 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_24 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_25 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_26 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_27 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_28 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_29 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_30 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_31 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_32 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_33 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_34 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_35 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_36 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_37 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_38 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_39 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_40 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_41 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_42 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_43 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_44 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_45 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_46 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_47 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_48 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_49 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_50 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_51 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_52 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_53 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_54 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_55 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_56 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_57 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_58 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_59 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_60 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_61 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_62 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_63 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xgate_cascode bias bias unit_gate VDD sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=4 ad=9.45 as=9.45 pd=63.6 ps=63.6 $ section cascode density, puts every unit drain at unit_gate
xbias_switch bias PWRDN_B cascode VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 5 mV drop at 5 uA

* fixed section, 94 LSB
xfixed_1 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ unit: W L 10 um^2, sigma 1.6%, one device
xfixed_2 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_3 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_4 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_5 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_6 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_7 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_8 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_9 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_10 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_11 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_12 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_13 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_14 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_15 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_16 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_17 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_18 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_19 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_20 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_21 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_22 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_23 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_24 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_25 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_26 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_27 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_28 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_29 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_30 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_31 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_32 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_33 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_34 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_35 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_36 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_37 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_38 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_39 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_40 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_41 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_42 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_43 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_44 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_45 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_46 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_47 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_48 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_49 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_50 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_51 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_52 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_53 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_54 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_55 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_56 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_57 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_58 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_59 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_60 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_61 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_62 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_63 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_64 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_65 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_66 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_67 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_68 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_69 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_70 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_71 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_72 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_73 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_74 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_75 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_76 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_77 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_78 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_79 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_80 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_81 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_82 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_83 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_84 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_85 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_86 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_87 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_88 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_89 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_90 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_91 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_92 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_93 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xfixed_94 fixed unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 0, 1 LSB
xbit0_1 bit0 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 1, 2 LSB
xbit1_1 bit1 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit1_2 bit1 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 2, 4 LSB
xbit2_1 bit2 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit2_2 bit2 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit2_3 bit2 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit2_4 bit2 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 3, 8 LSB
xbit3_1 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_2 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_3 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_4 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_5 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_6 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_7 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit3_8 bit3 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 4, 16 LSB
xbit4_1 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_2 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_3 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_4 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_5 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_6 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_7 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_8 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_9 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_10 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_11 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_12 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_13 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_14 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_15 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit4_16 bit4 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 5, 32 LSB
xbit5_1 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_2 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_3 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_4 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_5 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_6 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_7 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_8 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_9 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_10 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_11 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_12 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_13 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_14 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_15 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_16 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_17 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_18 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_19 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_20 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_21 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_22 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_23 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_24 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_25 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_26 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_27 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_28 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_29 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_30 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_31 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbit5_32 bit5 unit_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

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
