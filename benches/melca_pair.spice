* Two columns as an array places them, for the LVS of abutted columns.

.subckt melca_pair VDDA VDDL VSS VREF DET_A IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A
+ TRIM4_A TRIM5_A OUT_A DET_B IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B
XA VDDA VDDL VSS DET_A VREF IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A TRIM4_A TRIM5_A OUT_A melca_channel
XB VDDA VDDL VSS DET_B VREF IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B melca_channel
.ends melca_pair

.subckt melca_pair_left VDDA VDDL VSS VREF DET_A IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A
+ TRIM4_A TRIM5_A OUT_A DET_B IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B
XA VDDA VDDL VSS DET_A VREF IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A TRIM4_A TRIM5_A OUT_A melca_channel
XB VDDA VDDL VSS DET_B VREF IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B melca_channel
.ends melca_pair_left

.subckt melca_pair_right VDDA VDDL VSS VREF DET_A IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A
+ TRIM4_A TRIM5_A OUT_A DET_B IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B
XA VDDA VDDL VSS DET_A VREF IBIAS_A RST_A SMP_A TRIM0_A TRIM1_A TRIM2_A TRIM3_A TRIM4_A TRIM5_A OUT_A melca_channel
XB VDDA VDDL VSS DET_B VREF IBIAS_B RST_B SMP_B TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B TRIM5_B OUT_B melca_channel
.ends melca_pair_right
