Viltra edge comparator: decisions, CK-to-Q delay and preset
* ==============================================================================
* saff.sp  Edge comparator decisions and preset
* ==============================================================================

.param vdd = 1.2
.include cells/viltra_saff.spice

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------
Vdd   VDDL 0 {vdd}

* Sources drive kit inverters, so every input below is the complement of its
* PWL: clk_n low means D high, ck_n low means CK high. From 1000 ns the CK
* edges fall on D edges, offset by -50, -35, -20 and 0 ps at the sources.
Vclk  clk_n 0 pwl(0 {vdd}  250n {vdd}  250.2n 0  350n 0  350.2n {vdd}
+                          1000n {vdd}  1000.2n 0  1060n 0  1060.2n {vdd}
+                          1100n {vdd}  1100.2n 0  1160n 0  1160.2n {vdd}
+                          1200n {vdd}  1200.2n 0  1260n 0  1260.2n {vdd}
+                          1300n {vdd}  1300.2n 0  1360n 0  1360.2n {vdd})
Vck   ck_n  0 pwl(0 {vdd}  100n {vdd}  100.2n 0  200n 0  200.2n {vdd}
+                          300n {vdd}  300.2n 0  400n 0  400.2n {vdd}
+                          500n {vdd}  500.2n 0  600n 0  600.2n {vdd}
+                          999.95n {vdd}  1000.15n 0  1040n 0  1040.2n {vdd}
+                          1099.96n {vdd}  1100.16n 0  1140n 0  1140.2n {vdd}
+                          1199.98n {vdd}  1200.18n 0  1240n 0  1240.2n {vdd}
+                          1300n {vdd}  1300.2n 0  1340n 0  1340.2n {vdd})
Vpre  pre_n 0 pwl(0 {vdd}  10n {vdd}   10.2n 0   60n 0   60.2n {vdd}
+                          650n {vdd}  650.2n 0  700n 0  700.2n {vdd})

Xid   D     clk_n VDDL 0 sg13g2_inv_1
Xidb  DB    D     VDDL 0 sg13g2_inv_1
Xick  CK    ck_n  VDDL 0 sg13g2_inv_2
Xipre PRE   pre_n VDDL 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------
Xdut  VDDL 0 CK D DB PRE Q QB viltra_saff
Xlq   q_load  Q  VDDL 0 sg13g2_inv_1
Xlqb  qb_load QB VDDL 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 50p 1400n
.save v(CK) v(D) v(PRE) v(Q) v(QB)

* levels at the end of each case
.meas tran q_preset_first  find v(Q)  at=90n
.meas tran q_low_decided   find v(Q)  at=190n
.meas tran q_low_held      find v(Q)  at=240n
.meas tran q_high_decided  find v(Q)  at=340n
.meas tran q_high_d_moved  find v(Q)  at=395n
.meas tran q_high_held     find v(Q)  at=490n
.meas tran q_low_again     find v(Q)  at=640n
.meas tran q_preset        find v(Q)  at=890n
.meas tran qb_preset       find v(QB) at=890n

* near-edge decisions, either answer
.meas tran q_near0  find v(Q)  at=1050n
.meas tran qb_near0 find v(QB) at=1050n
.meas tran q_near1  find v(Q)  at=1150n
.meas tran qb_near1 find v(QB) at=1150n
.meas tran q_near2  find v(Q)  at=1250n
.meas tran qb_near2 find v(QB) at=1250n
.meas tran q_near3  find v(Q)  at=1350n
.meas tran qb_near3 find v(QB) at=1350n

* CK-to-Q for both directions
.meas tran ckq_fall trig v(CK) val={vdd/2} rise=1 td=50n  targ v(Q) val={vdd/2} fall=1 td=50n
.meas tran ckq_rise trig v(CK) val={vdd/2} rise=1 td=250n targ v(Q) val={vdd/2} rise=1 td=250n

.meas tran ckq_ps       param='max(ckq_fall, ckq_rise)*1e12'
.meas tran ckq_fall_ps  param='ckq_fall*1e12'
.meas tran ckq_rise_ps  param='ckq_rise*1e12'

* high above 90 % and low below 10 % of the supply
.meas tran near_ok param='((q_near0 > 0.9*vdd)*(qb_near0 < 0.1*vdd) + (q_near0 < 0.1*vdd)*(qb_near0 > 0.9*vdd)) * ((q_near1 > 0.9*vdd)*(qb_near1 < 0.1*vdd) + (q_near1 < 0.1*vdd)*(qb_near1 > 0.9*vdd))
+ * ((q_near2 > 0.9*vdd)*(qb_near2 < 0.1*vdd) + (q_near2 < 0.1*vdd)*(qb_near2 > 0.9*vdd)) * ((q_near3 > 0.9*vdd)*(qb_near3 < 0.1*vdd) + (q_near3 < 0.1*vdd)*(qb_near3 > 0.9*vdd))'
.meas tran preset_ok param='(q_preset > 0.9*vdd) * (qb_preset < 0.1*vdd)'
.meas tran ok param='(q_preset_first > 0.9*vdd) * (q_low_decided < 0.1*vdd) * (q_low_held < 0.1*vdd)
+ * (q_high_decided > 0.9*vdd) * (q_high_d_moved > 0.9*vdd) * (q_high_held > 0.9*vdd)
+ * (q_low_again < 0.1*vdd) * preset_ok * near_ok'

.end
