* Bectil 8-bit segmented DAC top level

.include dac8_analog.spice

.subckt dac8 VDD VSS IBIAS SCLK SDI CSN RSTN IOUT

* serial load register and thermometer decoder
* Icarus runs the compiled wrapper circuits/dac8_cosim.sv. d_cosim opens
* dac8_logic.vvp relative to ngspice's working folder, not to this file, so
* the bench compiles it there. Both bridge thresholds sit at VDD/2, because
* a band between them gives unknowns on which a posedge fires twice.
.model logic8 d_cosim simulation="ivlng" sim_args=["dac8_logic.vvp"]
.model pins_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model drive_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
AIN [SCLK SDI CSN RSTN] [sclk_d sdi_d csn_d rstn_d] pins_in
ALOGIC [sclk_d sdi_d csn_d rstn_d]
+ [t6_d t5_d t4_d t3_d t2_d t1_d t0_d d4_d d3_d d2_d d1_d d0_d] logic8
AOUT [t6_d t5_d t4_d t3_d t2_d t1_d t0_d d4_d d3_d d2_d d1_d d0_d]
+ [t6_o t5_o t4_o t3_o t2_o t1_o t0_o d4_o d3_o d2_o d1_o d0_o] drive_out

* standard-cell output drive, about 1 kOhm
RD0 d0_o D0 1k
RD1 d1_o D1 1k
RD2 d2_o D2 1k
RD3 d3_o D3 1k
RD4 d4_o D4 1k
RT0 t0_o T0 1k
RT1 t1_o T1 1k
RT2 t2_o T2 1k
RT3 t3_o T3 1k
RT4 t4_o T4 1k
RT5 t5_o T5 1k
RT6 t6_o T6 1k

* analog blocks
XANALOG VDD VSS IBIAS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6 IOUT dac8_analog

* drive lines, about 50 um each from the logic to its driver
CD0 D0 VSS 5f
CD1 D1 VSS 5f
CD2 D2 VSS 5f
CD3 D3 VSS 5f
CD4 D4 VSS 5f
CT0 T0 VSS 5f
CT1 T1 VSS 5f
CT2 T2 VSS 5f
CT3 T3 VSS 5f
CT4 T4 VSS 5f
CT5 T5 VSS 5f
CT6 T6 VSS 5f

.ends dac8
