* Bectil 8-bit segmented DAC with its serial port, for co-simulation

.include dac8.spice

.subckt dac8_serial VDD VSS IBIAS SCLK SDI CSN RSTN IOUT

* serial load register
* Icarus runs the compiled wrapper circuits/dac8_cosim.sv. d_cosim opens
* dac8_serial.vvp relative to ngspice's working folder, not to this file, so
* the bench compiles it there. Both bridge thresholds sit at VDD/2, because
* a band between them gives unknowns on which a posedge fires twice.
.model serial8 d_cosim simulation="ivlng" sim_args=["dac8_serial.vvp"]
.model pins_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model drive_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
AIN [SCLK SDI CSN RSTN] [sclk_d sdi_d csn_d rstn_d] pins_in
ALOGIC [sclk_d sdi_d csn_d rstn_d] [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] serial8
AOUT [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [c7_o c6_o c5_o c4_o c3_o c2_o c1_o c0_o] drive_out

* standard-cell output drive, about 1 kOhm
RD0 c0_o D0 1k
RD1 c1_o D1 1k
RD2 c2_o D2 1k
RD3 c3_o D3 1k
RD4 c4_o D4 1k
RD5 c5_o D5 1k
RD6 c6_o D6 1k
RD7 c7_o D7 1k

* the macro
XDAC VDD VSS IBIAS D0 D1 D2 D3 D4 D5 D6 D7 IOUT dac8

* code lines, about 50 um each from the register to the macro's pins
CD0 D0 VSS 5f
CD1 D1 VSS 5f
CD2 D2 VSS 5f
CD3 D3 VSS 5f
CD4 D4 VSS 5f
CD5 D5 VSS 5f
CD6 D6 VSS 5f
CD7 D7 VSS 5f

.ends dac8_serial
