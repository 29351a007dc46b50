* CROSSINGS, in clock periods after E2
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
.meas tran run_1 when v(run)={vddd/2} rise=1 from={e2_1} to={e2_1+tclk/2}
.meas tran run_2 when v(run)={vddd/2} rise=1 from={e2_2} to={e2_2+tclk/2}
.meas tran run_3 when v(run)={vddd/2} rise=1 from={e2_3} to={e2_3+tclk/2}
.meas tran run_4 when v(run)={vddd/2} rise=1 from={e2_4} to={e2_4+tclk/2}
.meas tran run_5 when v(run)={vddd/2} rise=1 from={e2_5} to={e2_5+tclk/2}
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
.meas tran code_1 find v(code) when v(valid)={vddd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran code_2 find v(code) when v(valid)={vddd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran code_3 find v(code) when v(valid)={vddd/2} fall=1 from={e2_3} to={e2_3+900n}
.meas tran code_4 find v(code) when v(valid)={vddd/2} fall=1 from={e2_4} to={e2_4+900n}
.meas tran code_5 find v(code) when v(valid)={vddd/2} fall=1 from={e2_5} to={e2_5+900n}

* WALK
* A crossing one clock period later is one bin (tclk/64) of hit time later. Each hit's own
* interval is measured, so a source edge that moves shows as an interval, not as walk.
.meas tran walk_300ps_ps param='((x_2-(x_1+x_5)/2)*tclk/64-((edge_2-hit_2)-(edge_1-hit_1+edge_5-hit_5)/2))*1e12'
.meas tran walk_1ns_ps param='((x_3-(x_1+x_5)/2)*tclk/64-((edge_3-hit_3)-(edge_1-hit_1+edge_5-hit_5)/2))*1e12'
.meas tran walk_3ns_ps param='((x_4-(x_1+x_5)/2)*tclk/64-((edge_4-hit_4)-(edge_1-hit_1+edge_5-hit_5)/2))*1e12'
.meas tran drift_ps param='((x_5-x_1)*tclk/64-((edge_5-hit_5)-(edge_1-hit_1)))*1e12'
.meas tran walk_ps param='max(max(abs(walk_300ps_ps), abs(walk_1ns_ps)), abs(walk_3ns_ps))'
