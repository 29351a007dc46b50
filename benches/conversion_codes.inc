* CHARGE INTERVALS
* Hits in time order: lower interior, early end, late end, upper interior, then the lower one again.
.meas tran hit_1 when v(hit)={vddd/2} rise=1 from={e2_1-3*tclk} to={e2_1}
.meas tran hit_2 when v(hit)={vddd/2} rise=1 from={e2_2-3*tclk} to={e2_2}
.meas tran hit_3 when v(hit)={vddd/2} rise=1 from={e2_3-3*tclk} to={e2_3}
.meas tran hit_4 when v(hit)={vddd/2} rise=1 from={e2_4-3*tclk} to={e2_4}
.meas tran hit_5 when v(hit)={vddd/2} rise=1 from={e2_5-3*tclk} to={e2_5}
.meas tran edge_1 when v(clk)={vddd/2} rise=1 from={e2_1-1n} to={e2_1+1n}
.meas tran edge_2 when v(clk)={vddd/2} rise=1 from={e2_2-1n} to={e2_2+1n}
.meas tran edge_3 when v(clk)={vddd/2} rise=1 from={e2_3-1n} to={e2_3+1n}
.meas tran edge_4 when v(clk)={vddd/2} rise=1 from={e2_4-1n} to={e2_4+1n}
.meas tran edge_5 when v(clk)={vddd/2} rise=1 from={e2_5-1n} to={e2_5+1n}
.meas tran tint_1_ns param='(edge_1-hit_1)*1e9'
.meas tran tint_2_ns param='(edge_2-hit_2)*1e9'
.meas tran tint_3_ns param='(edge_3-hit_3)*1e9'
.meas tran tint_4_ns param='(edge_4-hit_4)*1e9'
.meas tran tint_5_ns param='(edge_5-hit_5)*1e9'

* RUN AT THE INTENDED EDGE
* run must rise within half a period after its E2, or every figure of that hit fails
.meas tran run_1 when v(run)={vddd/2} rise=1 from={e2_1} to={e2_1+tclk/2}
.meas tran run_2 when v(run)={vddd/2} rise=1 from={e2_2} to={e2_2+tclk/2}
.meas tran run_3 when v(run)={vddd/2} rise=1 from={e2_3} to={e2_3+tclk/2}
.meas tran run_4 when v(run)={vddd/2} rise=1 from={e2_4} to={e2_4+tclk/2}
.meas tran run_5 when v(run)={vddd/2} rise=1 from={e2_5} to={e2_5+tclk/2}

* COMPARATOR CROSSINGS, in clock periods after E2
.meas tran cross_1 when v(cmp)={vdd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran cross_2 when v(cmp)={vdd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran cross_3 when v(cmp)={vdd/2} fall=1 from={e2_3} to={e2_3+900n}
.meas tran cross_4 when v(cmp)={vdd/2} fall=1 from={e2_4} to={e2_4+900n}
.meas tran cross_5 when v(cmp)={vdd/2} fall=1 from={e2_5} to={e2_5+900n}
.meas tran x_1 param='(cross_1-edge_1+0*run_1)/tclk'
.meas tran x_2 param='(cross_2-edge_2+0*run_2)/tclk'
.meas tran x_3 param='(cross_3-edge_3+0*run_3)/tclk'
.meas tran x_4 param='(cross_4-edge_4+0*run_4)/tclk'
.meas tran x_5 param='(cross_5-edge_5+0*run_5)/tclk'

* CODES, read as valid falls
.meas tran code_lower find v(code) when v(valid)={vddd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran code_early find v(code) when v(valid)={vddd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran code_late find v(code) when v(valid)={vddd/2} fall=1 from={e2_3} to={e2_3+900n}
.meas tran code_upper find v(code) when v(valid)={vddd/2} fall=1 from={e2_4} to={e2_4+900n}
.meas tran code_repeat find v(code) when v(valid)={vddd/2} fall=1 from={e2_5} to={e2_5+900n}

* CALIBRATION FROM THE END PHASES
.meas tran bin_ps param='(tint_3_ns-tint_2_ns)*1e3/(x_3-x_2)'
.meas tran error_early_ps param='(x_1-x_2)*bin_ps-(tint_1_ns-tint_2_ns)*1e3'
.meas tran error_late_ps param='(x_4-x_2)*bin_ps-(tint_4_ns-tint_2_ns)*1e3'
.meas tran drift_ps param='(x_5-x_1)*bin_ps-(tint_5_ns-tint_1_ns)*1e3'

* PATHS INTO THE LOGIC
* Each path ends at the input bridge's threshold, 0.45 vddd falling for cmp and 0.55 vddd
* rising for the clock. The bridge's own 10 ps delay is the same on both and is left out.
.meas tran cmp_seen_1 when v(xctl.cmp_buf)={0.45*vddd} fall=1 from={e2_1} to={e2_1+900n}
.meas tran cmp_seen_2 when v(xctl.cmp_buf)={0.45*vddd} fall=1 from={e2_2} to={e2_2+900n}
.meas tran cmp_seen_3 when v(xctl.cmp_buf)={0.45*vddd} fall=1 from={e2_3} to={e2_3+900n}
.meas tran cmp_seen_4 when v(xctl.cmp_buf)={0.45*vddd} fall=1 from={e2_4} to={e2_4+900n}
.meas tran cmp_seen_5 when v(xctl.cmp_buf)={0.45*vddd} fall=1 from={e2_5} to={e2_5+900n}
.meas tran clk_seen_1 when v(xctl.clk_buf)={0.55*vddd} rise=1 from={e2_1} to={e2_1+tclk}
.meas tran clk_seen_2 when v(xctl.clk_buf)={0.55*vddd} rise=1 from={e2_2} to={e2_2+tclk}
.meas tran clk_seen_3 when v(xctl.clk_buf)={0.55*vddd} rise=1 from={e2_3} to={e2_3+tclk}
.meas tran clk_seen_4 when v(xctl.clk_buf)={0.55*vddd} rise=1 from={e2_4} to={e2_4+tclk}
.meas tran clk_seen_5 when v(xctl.clk_buf)={0.55*vddd} rise=1 from={e2_5} to={e2_5+tclk}
.meas tran cmp_path_1_ps param='(cmp_seen_1-cross_1)*1e12'
.meas tran cmp_path_2_ps param='(cmp_seen_2-cross_2)*1e12'
.meas tran cmp_path_3_ps param='(cmp_seen_3-cross_3)*1e12'
.meas tran cmp_path_4_ps param='(cmp_seen_4-cross_4)*1e12'
.meas tran cmp_path_5_ps param='(cmp_seen_5-cross_5)*1e12'
.meas tran clk_path_1_ps param='(clk_seen_1-edge_1)*1e12'
.meas tran clk_path_2_ps param='(clk_seen_2-edge_2)*1e12'
.meas tran clk_path_3_ps param='(clk_seen_3-edge_3)*1e12'
.meas tran clk_path_4_ps param='(clk_seen_4-edge_4)*1e12'
.meas tran clk_path_5_ps param='(clk_seen_5-edge_5)*1e12'

* CODE AGAINST ITS OWN CROSSING
* Latency L = 1. Counting E2 as edge 0, let edge j be the first that takes cmp low. cmp_meta and
* cmp_sync hold it after edges j and j+1, and at edge j+2 the COUNT state stores count, which is
* then j+1 because count is 0 after E2. The co-simulation applies every input of one instant
* before it evaluates, so a cmp fall that arrives with a clock edge is taken by that edge. Edge j
* is thus the first at or after x+d, where d is the cmp path less the clock path in periods, and
* code-x-d-L lies in [0, 1).
.meas tran code_value_1 param='code_lower-x_1-(cmp_path_1_ps-clk_path_1_ps)*1e-12/tclk-1'
.meas tran code_value_2 param='code_early-x_2-(cmp_path_2_ps-clk_path_2_ps)*1e-12/tclk-1'
.meas tran code_value_3 param='code_late-x_3-(cmp_path_3_ps-clk_path_3_ps)*1e-12/tclk-1'
.meas tran code_value_4 param='code_upper-x_4-(cmp_path_4_ps-clk_path_4_ps)*1e-12/tclk-1'
.meas tran code_value_5 param='code_repeat-x_5-(cmp_path_5_ps-clk_path_5_ps)*1e-12/tclk-1'

* The bridge switches at the first time point past its threshold, a few ps after the measured
* crossing on these buffered edges. The window is widened by 0.01 count (62.5 ps) to cover that.
* A one-count error still leaves it by about half a count at the bench's phases.
.param code_margin=0.01
.meas tran code_outside param='max(0, max(max(max(abs(code_value_1-0.5), abs(code_value_2-0.5)),
+ max(abs(code_value_3-0.5), abs(code_value_4-0.5))), abs(code_value_5-0.5))-0.5-code_margin)'
