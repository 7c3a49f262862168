Decoder co-simulation check

.include $ROOT/benches/decoder_cosim.spice

* SUPPLY
vdvdd dvdd 0 {dvdd}

* CLOCK
* Rising edges at 50 ns plus whole periods, inputs change 40 ns before them
vclk clk_source 0 pulse(0 {dvdd} 50n 200p 200p 49.8n 100n)
rclk clk_source clk 50

* CONTROL
ven en_source 0 {dvdd}
ren en_source en 50
vpd pd_source 0 pwl(0 {dvdd} 110n {dvdd} 110.2n 0)
rpd pd_source pd 50

* CODE
* pd falls at 110 ns, so the register stays clear through the edges at 150 and
* 250 ns although code 63 arrives at 210 ns. It then takes 63, 64, 127, 128
* and 255 on the edges from 350 ns.
vcode0 code0_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode0 code0_source code0 50
vcode1 code1_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode1 code1_source code1 50
vcode2 code2_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode2 code2_source code2 50
vcode3 code3_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode3 code3_source code3 50
vcode4 code4_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode4 code4_source code4 50
vcode5 code5_source 0 pwl(0 0 210n 0 210.2n {dvdd} 410n {dvdd} 410.2n 0 510n 0 510.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode5 code5_source code5 50
vcode6 code6_source 0 pwl(0 0 410n 0 410.2n {dvdd} 610n {dvdd} 610.2n 0 710n 0 710.2n {dvdd})
rcode6 code6_source code6 50
vcode7 code7_source 0 pwl(0 0 610n 0 610.2n {dvdd})
rcode7 code7_source code7 50

* HAZARD
* Each pulse shares the carry's launch edge so that both bridges switch in the
* same step, then holds the intermediate code for 1 ns.
vhazard hazard_source 0 pwl(0 0 450n 0 450.2n {dvdd} 451n {dvdd} 451.2n 0
+ 650n 0 650.2n {dvdd} 651n {dvdd} 651.2n 0)
rhazard hazard_source hazard 50

* DECODER
xdecoder
+ clk en pd code0 code1 code2 code3 code4 code5 code6 code7 hazard t0 t1 t2 t3
+ t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67
+ t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83
+ t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99
+ t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115
+ t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131
+ t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147
+ t148 t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163
+ t164 t165 t166 t167 t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179
+ t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192 t193 t194 t195
+ t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211
+ t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227
+ t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243
+ t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 dvdd 0
+ decoder_cosim

* CELL INPUT LOADS
cload0 t0 0 5f
cload1 t1 0 5f
cload2 t2 0 5f
cload3 t3 0 5f
cload4 t4 0 5f
cload5 t5 0 5f
cload6 t6 0 5f
cload7 t7 0 5f
cload8 t8 0 5f
cload9 t9 0 5f
cload10 t10 0 5f
cload11 t11 0 5f
cload12 t12 0 5f
cload13 t13 0 5f
cload14 t14 0 5f
cload15 t15 0 5f
cload16 t16 0 5f
cload17 t17 0 5f
cload18 t18 0 5f
cload19 t19 0 5f
cload20 t20 0 5f
cload21 t21 0 5f
cload22 t22 0 5f
cload23 t23 0 5f
cload24 t24 0 5f
cload25 t25 0 5f
cload26 t26 0 5f
cload27 t27 0 5f
cload28 t28 0 5f
cload29 t29 0 5f
cload30 t30 0 5f
cload31 t31 0 5f
cload32 t32 0 5f
cload33 t33 0 5f
cload34 t34 0 5f
cload35 t35 0 5f
cload36 t36 0 5f
cload37 t37 0 5f
cload38 t38 0 5f
cload39 t39 0 5f
cload40 t40 0 5f
cload41 t41 0 5f
cload42 t42 0 5f
cload43 t43 0 5f
cload44 t44 0 5f
cload45 t45 0 5f
cload46 t46 0 5f
cload47 t47 0 5f
cload48 t48 0 5f
cload49 t49 0 5f
cload50 t50 0 5f
cload51 t51 0 5f
cload52 t52 0 5f
cload53 t53 0 5f
cload54 t54 0 5f
cload55 t55 0 5f
cload56 t56 0 5f
cload57 t57 0 5f
cload58 t58 0 5f
cload59 t59 0 5f
cload60 t60 0 5f
cload61 t61 0 5f
cload62 t62 0 5f
cload63 t63 0 5f
cload64 t64 0 5f
cload65 t65 0 5f
cload66 t66 0 5f
cload67 t67 0 5f
cload68 t68 0 5f
cload69 t69 0 5f
cload70 t70 0 5f
cload71 t71 0 5f
cload72 t72 0 5f
cload73 t73 0 5f
cload74 t74 0 5f
cload75 t75 0 5f
cload76 t76 0 5f
cload77 t77 0 5f
cload78 t78 0 5f
cload79 t79 0 5f
cload80 t80 0 5f
cload81 t81 0 5f
cload82 t82 0 5f
cload83 t83 0 5f
cload84 t84 0 5f
cload85 t85 0 5f
cload86 t86 0 5f
cload87 t87 0 5f
cload88 t88 0 5f
cload89 t89 0 5f
cload90 t90 0 5f
cload91 t91 0 5f
cload92 t92 0 5f
cload93 t93 0 5f
cload94 t94 0 5f
cload95 t95 0 5f
cload96 t96 0 5f
cload97 t97 0 5f
cload98 t98 0 5f
cload99 t99 0 5f
cload100 t100 0 5f
cload101 t101 0 5f
cload102 t102 0 5f
cload103 t103 0 5f
cload104 t104 0 5f
cload105 t105 0 5f
cload106 t106 0 5f
cload107 t107 0 5f
cload108 t108 0 5f
cload109 t109 0 5f
cload110 t110 0 5f
cload111 t111 0 5f
cload112 t112 0 5f
cload113 t113 0 5f
cload114 t114 0 5f
cload115 t115 0 5f
cload116 t116 0 5f
cload117 t117 0 5f
cload118 t118 0 5f
cload119 t119 0 5f
cload120 t120 0 5f
cload121 t121 0 5f
cload122 t122 0 5f
cload123 t123 0 5f
cload124 t124 0 5f
cload125 t125 0 5f
cload126 t126 0 5f
cload127 t127 0 5f
cload128 t128 0 5f
cload129 t129 0 5f
cload130 t130 0 5f
cload131 t131 0 5f
cload132 t132 0 5f
cload133 t133 0 5f
cload134 t134 0 5f
cload135 t135 0 5f
cload136 t136 0 5f
cload137 t137 0 5f
cload138 t138 0 5f
cload139 t139 0 5f
cload140 t140 0 5f
cload141 t141 0 5f
cload142 t142 0 5f
cload143 t143 0 5f
cload144 t144 0 5f
cload145 t145 0 5f
cload146 t146 0 5f
cload147 t147 0 5f
cload148 t148 0 5f
cload149 t149 0 5f
cload150 t150 0 5f
cload151 t151 0 5f
cload152 t152 0 5f
cload153 t153 0 5f
cload154 t154 0 5f
cload155 t155 0 5f
cload156 t156 0 5f
cload157 t157 0 5f
cload158 t158 0 5f
cload159 t159 0 5f
cload160 t160 0 5f
cload161 t161 0 5f
cload162 t162 0 5f
cload163 t163 0 5f
cload164 t164 0 5f
cload165 t165 0 5f
cload166 t166 0 5f
cload167 t167 0 5f
cload168 t168 0 5f
cload169 t169 0 5f
cload170 t170 0 5f
cload171 t171 0 5f
cload172 t172 0 5f
cload173 t173 0 5f
cload174 t174 0 5f
cload175 t175 0 5f
cload176 t176 0 5f
cload177 t177 0 5f
cload178 t178 0 5f
cload179 t179 0 5f
cload180 t180 0 5f
cload181 t181 0 5f
cload182 t182 0 5f
cload183 t183 0 5f
cload184 t184 0 5f
cload185 t185 0 5f
cload186 t186 0 5f
cload187 t187 0 5f
cload188 t188 0 5f
cload189 t189 0 5f
cload190 t190 0 5f
cload191 t191 0 5f
cload192 t192 0 5f
cload193 t193 0 5f
cload194 t194 0 5f
cload195 t195 0 5f
cload196 t196 0 5f
cload197 t197 0 5f
cload198 t198 0 5f
cload199 t199 0 5f
cload200 t200 0 5f
cload201 t201 0 5f
cload202 t202 0 5f
cload203 t203 0 5f
cload204 t204 0 5f
cload205 t205 0 5f
cload206 t206 0 5f
cload207 t207 0 5f
cload208 t208 0 5f
cload209 t209 0 5f
cload210 t210 0 5f
cload211 t211 0 5f
cload212 t212 0 5f
cload213 t213 0 5f
cload214 t214 0 5f
cload215 t215 0 5f
cload216 t216 0 5f
cload217 t217 0 5f
cload218 t218 0 5f
cload219 t219 0 5f
cload220 t220 0 5f
cload221 t221 0 5f
cload222 t222 0 5f
cload223 t223 0 5f
cload224 t224 0 5f
cload225 t225 0 5f
cload226 t226 0 5f
cload227 t227 0 5f
cload228 t228 0 5f
cload229 t229 0 5f
cload230 t230 0 5f
cload231 t231 0 5f
cload232 t232 0 5f
cload233 t233 0 5f
cload234 t234 0 5f
cload235 t235 0 5f
cload236 t236 0 5f
cload237 t237 0 5f
cload238 t238 0 5f
cload239 t239 0 5f
cload240 t240 0 5f
cload241 t241 0 5f
cload242 t242 0 5f
cload243 t243 0 5f
cload244 t244 0 5f
cload245 t245 0 5f
cload246 t246 0 5f
cload247 t247 0 5f
cload248 t248 0 5f
cload249 t249 0 5f
cload250 t250 0 5f
cload251 t251 0 5f
cload252 t252 0 5f
cload253 t253 0 5f
cload254 t254 0 5f

* SAVED NODES
.save clk dvdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61
+ t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77
+ t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93
+ t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109
+ t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125
+ t126 t127 t128 t129 t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141
+ t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154 t155 t156 t157
+ t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173
+ t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189
+ t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205
+ t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221
+ t222 t223 t224 t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237
+ t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249 t250 t251 t252 t253
+ t254

.control
tran 10p 800n
let half = v(dvdd)[0] / 2

* EDGE TO OUTPUT
meas tran launch_delay trig v(clk) val=$&half rise=4 targ v(t62) val=$&half rise=1

* THERMOMETER COUNTS
compose sample_time values 340n 400n 451n 500n 600n 651n 700n 790n
let counts = sample_time * 0
let positions = sample_time * 0
let j = 0
foreach name count_at_0 count_at_63 hazard_count_63_64 count_at_64 count_at_127 hazard_count_127_128 count_at_128 count_at_255
  let later = time gt sample_time[j]
  let position = length(time) - floor(mean(later) * length(time) + 0.5)
  let count = 0
  let k = 0
  while k < 255
    let count = count + (v(t$&k)[position] gt half)
    let k = k + 1
  end
  echo "$name = $&count"
  let counts[j] = count
  let positions[j] = position
  let j = j + 1
end
let t63_at_64 = v(t63)[positions[3]] gt half
echo "t63_at_64 = $&t63_at_64"
meas tran t0_level find v(t0) at=790n

* HAZARD WINDOWS
* The new code must not show before the intermediate one, so the unit that
* each carry turns on (t63, t127) stays low until the hazard input falls.
meas tran t63_hazard_peak max v(t63) from=450n to=451.3n
meas tran t127_hazard_peak max v(t127) from=650n to=651.3n
let hazard_seen = (counts[2] eq 48) and (counts[5] eq 112) and (t63_hazard_peak lt half) and (t127_hazard_peak lt half)
echo "hazard_seen = $&hazard_seen"
.endc
.end
