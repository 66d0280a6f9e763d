taygeta-sense retention: storage-node leakage of the cell on transistors
* Two copies of the cell, wordline at VSS. A stored 1 sits on a bitline held
* at VSS and a stored 0 on a bitline held at VDD: the worst level for each,
* as the bitline swings full rail while other rows are restored. The figure
* is the time for the storage node to lose VDD/4, from the transistors'
* off-state, gate-induced and junction leakage at the corner.
.param vdd={vdd}
Vdd  vdd 0 {vdd}
Vbl1 bl1 0 0
Vbl0 bl0 0 {vdd}
Vwl  wl  0 0
X1 bl1 wl 0 0 cell1t1c
X0 bl0 wl 0 0 cell1t1c
.ic v(x1.sn)={vdd} v(x0.sn)=0
.control
set num_threads=1
save v(x1.sn) v(x0.sn) v(vdd)
* Leakage runs from fA to nA over the corners: a long, coarse transient.
tran 1m 1e6 0 1e4 uic
let vd = v(vdd)[0]
let lim1 = 0.75*vd
let lim0 = 0.25*vd
* a failed meas keeps the preset value, which no crossing time takes
let t1 = -1
let t0 = -1
meas tran t1 when v(x1.sn)=lim1 fall=1
meas tran t0 when v(x0.sn)=lim0 rise=1
* A node that does not lose VDD/4 within the simulated span holds longer than
* the other; the figure needs at least one crossing to be decided.
let span_ms = time[length(time)-1]*1e3
let ok1 = 0
let ok0 = 0
if t1 > 0
  let ok1 = 1
end
if t0 > 0
  let ok0 = 1
end
if ( ok1 = 0 ) & ( ok0 = 0 )
  echo "retention: neither storage node lost VDD/4 within the simulated span"
  quit 1
end
let tr1 = span_ms
let tr0 = span_ms
if ok1 = 1
  let tr1 = t1*1e3
  echo "t_ret1_ms = $&tr1"
else
  echo "stored 1 held VDD/4 for the whole span of $&span_ms ms"
end
if ok0 = 1
  let tr0 = t0*1e3
  echo "t_ret0_ms = $&tr0"
else
  echo "stored 0 held VDD/4 for the whole span of $&span_ms ms"
end
let tr = min(tr1, tr0)
echo "t_ret_ms = $&tr"
.endc
.end
