viltra standby bench

* ==============================================================================
* standby.sp  Whole macro in PD, clock held low then high
* ==============================================================================

.include cells/viltra_analog.spice
.include cells/viltra_top.spice

.param clkhigh=0

* macro supply and the bench's own
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

XTOP vdd 0 CLK RST_N PD START TRIM0 TRIM1 TRIM2 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY viltra_top

* inputs through kit inverters, each source carrying the complement
VCLK   clk_src   0 {vdd*(1-clkhigh)}
RCLK   clk_src   clk_drv 1k
XICLK  CLK       clk_drv vbench 0 sg13g2_inv_1
VPD    pd_src    0 0
RPD    pd_src    pd_drv 1k
XIPD   PD        pd_drv vbench 0 sg13g2_inv_1
VRST   rst_src   0 0
RRST   rst_src   rst_drv 1k
XIRST  RST_N     rst_drv vbench 0 sg13g2_inv_1
VSTART start_src 0 {vdd}
RSTART start_src start_drv 1k
XISTART START    start_drv vbench 0 sg13g2_inv_1
VTRIM  trim_src  0 {vdd}
RTRIM  trim_src  trim_drv 1k
XITRIM0 TRIM0    trim_drv vbench 0 sg13g2_inv_1
XITRIM1 TRIM1    trim_drv vbench 0 sg13g2_inv_1
XITRIM2 TRIM2    trim_drv vbench 0 sg13g2_inv_1

* output loads
XL7 l7 CODE7 vbench 0 sg13g2_inv_1
XL6 l6 CODE6 vbench 0 sg13g2_inv_1
XL5 l5 CODE5 vbench 0 sg13g2_inv_1
XL4 l4 CODE4 vbench 0 sg13g2_inv_1
XL3 l3 CODE3 vbench 0 sg13g2_inv_1
XL2 l2 CODE2 vbench 0 sg13g2_inv_1
XL1 l1 CODE1 vbench 0 sg13g2_inv_1
XL0 l0 CODE0 vbench 0 sg13g2_inv_1
XLD ld DONE  vbench 0 sg13g2_inv_1
XLR lr READY vbench 0 sg13g2_inv_1

.control
save i(Vdd)
tran 10n 4u
meas tran idd_low avg i(Vdd) from=3u to=4u
let low_ua = abs(idd_low) * 1e6
set low_ua = "$&low_ua"
alterparam clkhigh=1
reset
save i(Vdd)
tran 10n 4u
meas tran idd_high avg i(Vdd) from=3u to=4u
let high_ua = abs(idd_high) * 1e6
let idd_ua = high_ua
if $low_ua > high_ua
  let idd_ua = $low_ua
end
echo "clock_low_ua = $low_ua"
print high_ua
print idd_ua
.endc

.end
