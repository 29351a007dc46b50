* CROSSINGS, in clock periods after E2
.meas tran hit_1 when v(hit)={vddd/2} rise=1 from={e2_1-3*tclk} to={e2_1}
.meas tran hit_2 when v(hit)={vddd/2} rise=1 from={e2_2-3*tclk} to={e2_2}
.meas tran hit_3 when v(hit)={vddd/2} rise=1 from={e2_3-3*tclk} to={e2_3}
.meas tran edge_1 when v(clk)={vddd/2} rise=1 from={e2_1-1n} to={e2_1+1n}
.meas tran edge_2 when v(clk)={vddd/2} rise=1 from={e2_2-1n} to={e2_2+1n}
.meas tran edge_3 when v(clk)={vddd/2} rise=1 from={e2_3-1n} to={e2_3+1n}
.meas tran run_1 when v(run)={vddd/2} rise=1 from={e2_1} to={e2_1+tclk/2}
.meas tran run_2 when v(run)={vddd/2} rise=1 from={e2_2} to={e2_2+tclk/2}
.meas tran run_3 when v(run)={vddd/2} rise=1 from={e2_3} to={e2_3+tclk/2}
.meas tran cross_1 when v(cmp)={vdd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran cross_2 when v(cmp)={vdd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran cross_3 when v(cmp)={vdd/2} fall=1 from={e2_3} to={e2_3+900n}
.meas tran x_1 param='(cross_1-edge_1+0*run_1)/tclk'
.meas tran x_2 param='(cross_2-edge_2+0*run_2)/tclk'
.meas tran x_3 param='(cross_3-edge_3+0*run_3)/tclk'
.meas tran tint_1_ps param='(edge_1-hit_1)*1e12'
.meas tran tint_2_ps param='(edge_2-hit_2)*1e12'
.meas tran tint_3_ps param='(edge_3-hit_3)*1e12'
.meas tran period_ps param='tclk*1e12'

* CODES, read as valid falls
.meas tran code_1 find v(code) when v(valid)={vddd/2} fall=1 from={e2_1} to={e2_1+900n}
.meas tran code_2 find v(code) when v(valid)={vddd/2} fall=1 from={e2_2} to={e2_2+900n}
.meas tran code_3 find v(code) when v(valid)={vddd/2} fall=1 from={e2_3} to={e2_3+900n}
