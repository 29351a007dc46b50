* One AC analysis for every loop state in the deck. Each loop is opened twice, by a voltage source
* (vbreak) and by a current source (iinject) at the same point, and the state files write both
* responses for the double-injection combination in benches/measure/margin.py.
.control
ac dec 20 10k 10G
set wr_vecnames
set wr_singlescale
.endc
