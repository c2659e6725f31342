* Junction areas and perimeters are estimated for one finger of width W as
* as = ad = W * 0.34u and ps = pd = 2 * (W + 0.34u).

.subckt phase_driver IN OUT OUTB VDDA VDDL VSS

* INPUT INVERTER
xinn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ drives 6 um of shifter gate only
xinp INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ balances the lv NMOS

* LEVEL SHIFTER
* The pull-down has only VDDL (1.08 V at worst) on its gate, and the drain
* still sees VDDA against a grounded gate, so it keeps the 0.6 um length.
xshn1 A IN VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ 3.5 times the PMOS at ss, 0 C, 1.08 V in, 3.6 V
xshn2 B INB VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ same as xshn1
xshp1 A B VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ long and weak, sets the contention ratio
xshp2 B A VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ same as xshp1
xdmn AD A VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ dummy load, copies the restore stage on B
xdmp AD A VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u      $ dummy load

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
