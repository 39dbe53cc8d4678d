Viltra coarse-to-fine delay ratio, one launch
* ==============================================================================
* ratio.sp  Coarse-to-fine delay ratio from one launch
* ==============================================================================

.include cells/viltra_fine_cell.spice
.include cells/viltra_fine_line.spice
.include cells/viltra_coarse_cell.spice
.include cells/viltra_coarse_line.spice
.include benches/tap_load.spice

* The operating point fails at ff and 100 C from a cold start, so the bias
* nodes get a starting guess.
.nodeset v(vbp)={vdd-0.56} v(vbpc)={vdd-0.8}

* ------------------------------------------------------------------------------
* Supply and launch
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Vlaunch launch_src 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
Rlaunch launch_src launch 1k
Xdrive  line_in launch vdd 0 sg13g2_inv_1
Xflush  flush   launch vdd 0 sg13g2_inv_2

* bias core, trim on the middle tap
XBIAS   vdd 0 en trim0 trim1 trim2 vbp vbpc viltra_bias
XTEN    en    vdd 0 sg13g2_tiehi
XTRIM0  trim0 vdd 0 sg13g2_tiehi
XTRIM1  trim1 vdd 0 sg13g2_tiehi
XTRIM2  trim2 vdd 0 sg13g2_tielo
XWVBP   vbp   0 cparasitic c=1p
XWVBPC  vbpc  0 cparasitic c=1p

Xcoarse vdd vdd 0 0 vbp vbpc flush line_in coarse_out viltra_coarse_line
* every segment enabled
Xfine   vdd vdd 0 0 vbp vbpc flush coarse_out vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88
+ t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110
+ t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129
+ t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148
+ t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167
+ t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186
+ t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205
+ t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224
+ t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243
+ t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 viltra_fine_line
Xload   0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72
+ t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96
+ t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116
+ t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132 t133 t134 t135
+ t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154
+ t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173
+ t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192
+ t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211
+ t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227 t228 t229 t230
+ t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249
+ t250 t251 t252 t253 t254 t255 tap_load

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(line_in) v(coarse_out) v(t31) v(t127) v(t128) v(t223) v(t255) v(xfine.xcell128.ramp)
+ v(xfine.xcell128.source) v(xfine.xcell128.switch) v(vdd)
tran 1n 3u 0 0.25n

meas tran launch_at   when v(line_in)={vdd/2} fall=1
meas tran coarse_at   when v(coarse_out)={vdd/2} fall=1
meas tran tap31_at    when v(t31)={vdd/2} fall=1
meas tran tap223_at   when v(t223)={vdd/2} fall=1
meas tran tap255_at   when v(t255)={vdd/2} fall=1

* Ramp of cell 128 at its output's switching instant
meas tran input_at    when v(t127)={vdd/2} fall=1
meas tran low_at      when v(xfine.xcell128.ramp)={0.2*vdd} rise=1
meas tran high_at     when v(xfine.xcell128.ramp)={0.4*vdd} rise=1
meas tran output_at   when v(t128)={vdd/2} fall=1
meas tran trip_v      find v(xfine.xcell128.ramp)   at=output_at
meas tran source_v    find v(xfine.xcell128.source) at=output_at
meas tran switch_v    find v(xfine.xcell128.switch) at=output_at
meas tran supply_v    find v(vdd) at=output_at

let coarse_count = 8
let tau_ns      = (tap223_at - tap31_at) / 192 * 1e9
let coarse_ns   = (coarse_at - launch_at) * 1e9
let ratio       = coarse_ns / tau_ns / coarse_count
let m_prime     = coarse_ns / tau_ns + 5
let n27         = 1000 / tau_ns
let fine_ns     = (tap255_at - coarse_at) * 1e9
let slope       = 0.2 * supply_v / (high_at - low_at)
let start_v     = 0.2 * supply_v - slope * (low_at - input_at)
let trip_rel    = trip_v / supply_v
let source_vds  = supply_v - source_v
let switch_vds  = source_v - switch_v
let cascode_vds = switch_v - trip_v
let headroom_v  = supply_v - trip_v
print tau_ns coarse_ns ratio m_prime n27 fine_ns
print start_v trip_rel source_vds switch_vds cascode_vds headroom_v
.endc

.end
