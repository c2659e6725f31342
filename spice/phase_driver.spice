* Junction areas and perimeters are estimated for one finger of width W as
* as = ad = W * 0.34u and ps = pd = 2 * (W + 0.34u).

.subckt phase_driver IN OUT OUTB VDDA VDDL VSS

* INPUT INVERTERS
* IND is IN delayed by two inverters, so each side's assist turns on before its pull-down
* turns off (see ASSISTS).
xinn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ drives 8 um of shifter gate and xidn, xidp
xinp INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ balances the lv NMOS
xidn IND INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ drives 6 um of shifter gate only
xidp IND INB VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ balances the lv NMOS

* LEVEL SHIFTER
* The pull-downs have only VDDL (1.08 V at worst) on their gates, and their drains
* still see VDDA against a grounded gate, so they keep the 0.6 um length.
xshn1 A IND VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ 3.5 times the PMOS at ss, 0 C, 1.08 V in, 3.6 V
xshn2 B INB VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ same as xshn1
xshp1 A B VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ long and weak, sets the contention ratio
xshp2 B A VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ same as xshp1
xdmn AD A VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ dummy load, copies the restore stage on B
xdmp AD A VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u      $ dummy load

* ASSISTS
* A node whose pull-down turns off floats until the far PMOS turns on. Without the
* assists the falling gate of its own pull-down and then the falling far node, through
* the gate of the cross-coupled PMOS, pull it about 0.5 V below VSS on every edge. Each
* assist feeds its node from VDDL from just before the pull-down turns off, and turns
* off by itself as the node rises past VDDL less a threshold.
xsha1 VDDL INB A VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ holds A within 0.1 V of VSS at ff, 1 um left -0.17 V
xsha2 VDDL IN B VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ same as xsha1

* RESTORE
xren S B VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ sharpens the slow rise of B
xrep S B VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ mobility ratio about 2.5

* PHASE SPLITTER
* Both phases come from the single node S. A pass gate that is always on
* stands in the OUT path for the inverter of the OUTB path, so both paths
* have one stage of about the same delay.
xpgn S VDDA P VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ delay matched to xspn, xspp
xpgp S VSS P VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u        $ delay matched to xspn, xspp
xspn Q S VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ same as the restore stage
xspp Q S VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ same as the restore stage

* OUTPUT DRIVERS
xoun OUT P VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ 0.3 pF falls in under 1 ns
xoup OUT P VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 0.3 pF rises in under 1 ns
xobn OUTB Q VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ same as xoun
xobp OUTB Q VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ same as xoup

.ends
