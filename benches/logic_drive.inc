.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt melca_logic_drive CLK RSTN SDI SHIFT LOAD RST SMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SDO VDDL VSS

* INPUT PINS
* Estimated pin loads stand in for the input gates and wire. A transistor-level
* receiver on CLK made a 20 us run four times slower.
cclk CLK VSS 5f
crstn RSTN VSS 5f
csdi SDI VSS 5f
cshift SHIFT VSS 5f
cload LOAD VSS 5f

* The threshold is a single level at mid-supply. With a band between in_low and
* in_high a slow edge passes through x, and 0 to x to 1 clocks a flip-flop twice.
ainputs [LOAD SHIFT SDI RSTN CLK] [load_d shift_d sdi_d rstn_d clk_d] logic_receive
.model logic_receive adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p

* LOGIC
* delay stands for the clock-to-output of a kit flip-flop.
alogic [load_d shift_d sdi_d rstn_d clk_d] [sdo_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d smp_d rst_d] melca_logic
.model melca_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/melca_logic.vvp"] delay=0.3n

aoutputs [sdo_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d smp_d rst_d] [sdo_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out smp_out rst_out] logic_drive
* Unknown outputs read high, so the operating point has RST and SMP closed and every
* analog node a DC path. The logic reset sets SMP low and TRIM to 32 within 4 ns.
.model logic_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl} t_rise=0.2n t_fall=0.2n

* OUTPUT BUFFERS
xrst RST rst_out VDDL VSS sg13g2_buf_2
xsmp SMP smp_out VDDL VSS sg13g2_buf_2
xtrim0 TRIM0 trim0_out VDDL VSS sg13g2_buf_1
xtrim1 TRIM1 trim1_out VDDL VSS sg13g2_buf_1
xtrim2 TRIM2 trim2_out VDDL VSS sg13g2_buf_1
xtrim3 TRIM3 trim3_out VDDL VSS sg13g2_buf_1
xtrim4 TRIM4 trim4_out VDDL VSS sg13g2_buf_1
xtrim5 TRIM5 trim5_out VDDL VSS sg13g2_buf_1
xsdo SDO sdo_out VDDL VSS sg13g2_buf_1

.ends
