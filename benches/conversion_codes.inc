* Measures of the four hits, from the hit, clock, run, cmp, valid and code lines. Needs tclk,
* e2_1 to e2_4, vdd and vddd. Kept apart so that tests can drive it with signals of known answer.

* Charge intervals, from the hit pin to the clock edge E2
.meas tran hit_1 when v(hit)={vddd/2} rise=1
.meas tran hit_2 when v(hit)={vddd/2} rise=2
.meas tran hit_3 when v(hit)={vddd/2} rise=3
.meas tran hit_4 when v(hit)={vddd/2} rise=4
.meas tran edge_1 when v(clk)={vddd/2} rise=1 from={e2_1-1n} to={e2_1+1n}
.meas tran edge_2 when v(clk)={vddd/2} rise=1 from={e2_2-1n} to={e2_2+1n}
.meas tran edge_3 when v(clk)={vddd/2} rise=1 from={e2_3-1n} to={e2_3+1n}
.meas tran edge_4 when v(clk)={vddd/2} rise=1 from={e2_4-1n} to={e2_4+1n}
.meas tran tint_1_ns param='(edge_1-hit_1)*1e9'
.meas tran tint_2_ns param='(edge_2-hit_2)*1e9'
.meas tran tint_3_ns param='(edge_3-hit_3)*1e9'
.meas tran tint_4_ns param='(edge_4-hit_4)*1e9'

* run must rise within half a period after the intended E2, or every figure below fails
.meas tran run_1 when v(run)={vddd/2} rise=1 from={e2_1} to={e2_1+tclk/2}
.meas tran run_2 when v(run)={vddd/2} rise=1 from={e2_2} to={e2_2+tclk/2}
.meas tran run_3 when v(run)={vddd/2} rise=1 from={e2_3} to={e2_3+tclk/2}
.meas tran run_4 when v(run)={vddd/2} rise=1 from={e2_4} to={e2_4+tclk/2}

* Comparator crossings, in clock periods after E2
.meas tran cross_1 when v(cmp)={vdd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran cross_2 when v(cmp)={vdd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran cross_3 when v(cmp)={vdd/2} fall=1 from={e2_3} to={e2_3+900n}
.meas tran cross_4 when v(cmp)={vdd/2} fall=1 from={e2_4} to={e2_4+900n}
.meas tran x_1 param='(cross_1-edge_1+0*run_1)/tclk'
.meas tran x_2 param='(cross_2-edge_2+0*run_2)/tclk'
.meas tran x_3 param='(cross_3-edge_3+0*run_3)/tclk'
.meas tran x_4 param='(cross_4-edge_4+0*run_4)/tclk'

* Codes, read as valid falls
.meas tran code_early find v(code) when v(valid)={vddd/2} fall=1
.meas tran code_lower find v(code) when v(valid)={vddd/2} fall=2
.meas tran code_upper find v(code) when v(valid)={vddd/2} fall=3
.meas tran code_late find v(code) when v(valid)={vddd/2} fall=4

* Two-point calibration from the end phases, applied to the interior crossings
.meas tran bin_ps param='(tint_4_ns-tint_1_ns)*1e3/(x_4-x_1)'
.meas tran error_early_ps param='(x_2-x_1)*bin_ps-(tint_2_ns-tint_1_ns)*1e3'
.meas tran error_late_ps param='(x_3-x_1)*bin_ps-(tint_3_ns-tint_1_ns)*1e3'

* Code less crossing is the fixed latency plus a fraction of a count, so over the four hits
* it spreads by less than one count unless a code bit is wrong.
.meas tran code_spread param='max(max(code_early-x_1,code_lower-x_2),max(code_upper-x_3,code_late-x_4))-min(min(code_early-x_1,code_lower-x_2),min(code_upper-x_3,code_late-x_4))'
