The flow's routing cost three times its CPU line
================================================

On its first configuration (40% utilization, no cell padding, the
platform's layer adjustments of 0.2) the stock flow took 37 to 38 CPU
minutes for the logic on two and four threads (runs /tmp/flows5 and
/tmp/flows7, standalone), against the 10 minutes of the flow's line in the
plan's budget. Detailed routing took 1,787 to 1,825 CPU seconds of it.

Two causes were found in the route logs. The detailed router began with
3,990 to 4,247 violations, 2,130 of them met1 shorts beside the cells'
pins, and took four costly passes to clear them. Each router also began
with about four CPU minutes of pin access. Then the antenna check after
detailed routing found one violation, and the flow's repair placed a diode
and routed the whole block again from pin access, twice, about 11 CPU
minutes for one diode.

Fixes in flow/config.mk:

- One site of padding each side of every cell (two in global placement) at
  35% utilization. The first pass then began with 2,066 to 2,786 violations,
  and pin access fell to about two CPU minutes.
- flow/fastroute.tcl cuts met1 by 0.6 and met2 by 0.4 in the global router,
  so that fewer routes crowd the pins' layers.
- flow/post_global_route.tcl repairs antennas with a 50% ratio margin after
  global routing.

Leaving out the repair after detailed routing (SKIP_ANTENNA_REPAIR_POST_DRT)
was tried and not kept. Two nets then kept met3 side-area ratios of 454 and
411 against 400, because the detailed router's wires ran longer than the
global routes (run /tmp/flows10, flow.antenna_violations 2). With the stock
repair kept, it adds three diodes and routes again once.

The flow now takes 19.9 to 23.0 CPU minutes (clean-clone CI runs at 7cffbc6
and 6465296), still past its line. It meets every flow row, with 0 route
and 0 antenna violations, +0.279 ns setup slack and +0.090 ns hold slack.
The miss stays in signoff/pending under ci_cpu_budget.
