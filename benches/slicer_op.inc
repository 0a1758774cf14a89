* A point outside these windows voids the run, so no figure comes from a false start. Each figure
* starts outside its window, so a node that the netlist lacks fails the check instead of passing.
let op_supply_v = 0
let op_bias_v = 0
let op_summer_v = 0
let op_pad_v = 0
let op_supply_ma = 0
let op_rep_v = 0
let op_vref_v = 0
let op_loop_mv = 1000
let op_tail_v = 0
let op_pg_v = 0

* READ AT T = 0
let op_supply_v = v(vdd)[0]
let op_bias_v = v(vbn)[0]
let op_summer_v = (v(sump)[0] + v(sumn)[0])/2
let op_pad_v = (v(padp)[0] + v(padn)[0])/2
let op_supply_ma = -1000*i(vdd)[0]
let op_rep_v = v(xsum.rep)[0]
let op_vref_v = v(xsum.vref)[0]
let op_loop_mv = 1000*(v(xsum.rep)[0] - v(xsum.vref)[0])
let op_tail_v = v(xsum.vtail)[0]
let op_pg_v = v(xsum.pg)[0]
echo "op_bias_v = $&op_bias_v"
echo "op_summer_v = $&op_summer_v"
echo "op_pad_v = $&op_pad_v"
echo "op_supply_ma = $&op_supply_ma"
echo "op_rep_v = $&op_rep_v"
echo "op_vref_v = $&op_vref_v"
echo "op_loop_mv = $&op_loop_mv"
echo "op_tail_v = $&op_tail_v"
echo "op_pg_v = $&op_pg_v"

* TAIL WINDOW
* The deck knows its corner only by its supply (1.8, 1.71 and 1.89 V). Any other supply keeps the
* empty window and fails, because each window holds at its own corner only.
let op_tail_min = 1
let op_tail_max = 0
if abs(op_supply_v - 1.8) < 0.005
  let op_tail_min = 0.84
  let op_tail_max = 0.90
end
if abs(op_supply_v - 1.71) < 0.005
  let op_tail_min = 0.81
  let op_tail_max = 0.87
end
if abs(op_supply_v - 1.89) < 0.005
  let op_tail_min = 0.86
  let op_tail_max = 0.91
end

* WINDOWS
* lt and gt, because > in a let line is a redirection
let op_bad = (op_bias_v lt 0.85) + (op_bias_v gt 1.10) + (op_summer_v lt 1.10) + (op_summer_v gt 1.65)
let op_bad = op_bad + (op_pad_v lt 0.95) + (op_pad_v gt 1.25) + (op_supply_ma lt 6) + (op_supply_ma gt 20)
* The error amplifier's own offset moves rep by up to 12.5 mV in the mismatch samples, and a railed
* loop leaves it 0.2 V from vref.
let op_bad = op_bad + (abs(op_loop_mv) gt 30) + (op_tail_v lt op_tail_min) + (op_tail_v gt op_tail_max)
if op_bad > 0
  echo "Error: false operating point"
  quit 1
end
