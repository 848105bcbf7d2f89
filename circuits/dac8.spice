* Bectil 8-bit segmented DAC top level

* A configuration that lists a block as a cell drops its include here and
* supplies the block itself.
.include input_mirror.spice
.include cascode_bias8.spice
.include source_array8.spice
.include steering8.spice
.include dump.spice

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
XMIRROR IBIAS VPB VPC VSS input_mirror
XBIAS VDD VPB VPC cascode_bias8
XARRAY VDD VPB VPC A0 A1 A2 A3 A4 S0 S1 S2 S3 S4 S5 S6 source_array8
XSTEER VDD VSS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6
+ A0 A1 A2 A3 A4 S0 S1 S2 S3 S4 S5 S6 IOUT DUMP steering8
XDUMP DUMP VDD VSS dump

* estimated wire loads
* The 8-bit array is not drawn. Its 16 by 16 grid of units is taken as about
* 80 by 240 um inside a ring of dummies, with Metal2 at about 0.1 fF/um.
* VPB and VPC run along all 18 rows, about 1.4 mm each.
CVPB VPB VSS 140f
CVPC VPC VSS 140f

* Each bit and segment line gathers its units from points spread over the
* grid to the switch row below it, about 300 um.
CA0 A0 VSS 30f
CA1 A1 VSS 30f
CA2 A2 VSS 30f
CA3 A3 VSS 30f
CA4 A4 VSS 30f
CS0 S0 VSS 30f
CS1 S1 VSS 30f
CS2 S2 VSS 30f
CS3 S3 VSS 30f
CS4 S4 VSS 30f
CS5 S5 VSS 30f
CS6 S6 VSS 30f

* IOUT runs along the switch row and on to the sensor pin, DUMP along the
* switch row to the dump strap, and each drive line about 50 um from the
* logic to its driver.
CIOUT IOUT VSS 50f
CDUMP DUMP VSS 20f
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
