* ==============================================================================
* slicer.spice             behavioural stand-in: ideal clocked comparator
* ==============================================================================

.subckt slicer vdd vss ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 thr5 q
rib ib vss 10k

* threshold and trim
bthr  th   vss v = 3.5m*((v(thr0,vss) > 0.9 ? 1 : 0) + 2*(v(thr1,vss) > 0.9 ? 1 : 0) + 4*(v(thr2,vss) > 0.9 ? 1 : 0) + 8*(v(thr3,vss) > 0.9 ? 1 : 0) + 16*(v(thr4,vss) > 0.9 ? 1 : 0) + 32*(v(thr5,vss) > 0.9 ? 1 : 0) - 32) + 2.9m*((v(trim0,vss) > 0.9 ? 1 : 0) + 2*(v(trim1,vss) > 0.9 ? 1 : 0) + 4*(v(trim2,vss) > 0.9 ? 1 : 0) + 8*(v(trim3,vss) > 0.9 ? 1 : 0) + 16*(v(trim4,vss) > 0.9 ? 1 : 0) - 16)
bcmp  cmp  vss v = v(inp,ref) > v(th,vss) ? 1.8 : 0

* sample in a short window after the rising edge
rdel  clk  clkd 1k
cdel  clkd vss  30f
bwin  win  vss  v = (v(clk,vss) > 0.9) && (v(clkd,vss) < 0.9) ? 1 : 0
sw    cmp  hold win vss slicer_switch
chold hold vss  2f
bq    qi   vss  v = v(hold,vss) > 0.9 ? 1.8 : 0
rq    qi   q    100
cq    q    vss  50f
.model slicer_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends slicer
