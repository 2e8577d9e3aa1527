cmp_p50 bench: the drawn comparator alone, its code-0 threshold by a closed-loop search and its decision time 2 mV past it
* The bench's body is benches/cmp_tb.inc; this deck sets the ideal transition and the cell.
.csparam ideal = 50
XDUT inp inn clk t0 t1 t2 t3 dp dn vdd 0 cmp_p50
.include cmp_tb.inc
.end
