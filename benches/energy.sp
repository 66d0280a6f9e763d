taygeta-sense energy: the energy of a column read, pump included, on the read's pattern
* the whole slice (benches/slice.inc: the sequencer through d_cosim, the column's periphery and
* the sense core) on the read's pattern (benches/readpat.inc: write 1, two reads, write 0,
* fourteen back-to-back reads of 0). the lock's read_energy row takes its figure here, at tt;
* the sequencer's transistor netlist is to join this deck alone (d_cosim draws no current).
*
* figures
*   energy_pj   vdd charge times vdd, per operation, over the back-to-back reads of ops 4 to 17
*               between the first and the last time vpp rises through the middle of its ripple
*               there: a whole number of pump cycles, vpp at the same level at both ends, so the
*               pump's refill is counted wherever it falls
*   energy_ops  the operations that span holds

.include benches/slice.inc
.include benches/readpat.inc

.options method=gear
.save v(vdd) i(vdd) v(run) v(pre_c) v(xcol.vpp)

.control
set num_threads=1
* step control: trtol stays at the 1 that the xspice parts set (with spice's own 7 the charge
* integral came out 4 % higher at tt), and tstep does not cap the step below 200 ps (within
* 0.1 % of the 20 ps cap at tt; doc/benches.rst)
stop when v(run) < 0.1
tran 200p 2500n
let vd = v(vdd)[0]
let vh = vd/2
let tk = 36e-9
let tend = time[length(time) - 1]
* the starts of ops 4 and 17 (the 5th and 18th fall of pre); a failed meas keeps its preset
let ta = -1
let t17 = -1
meas tran ta when v(pre_c)=$&vh fall=5
meas tran t17 when v(pre_c)=$&vh fall=18
let tb = t17 + tk
if ( ta < 0 ) | ( t17 < 0 ) | ( tb > tend )
  echo "energy: ops 4 to 17 did not all run"
  quit 1
end
let vpmax = -1
let vpmin = -1
meas tran vpmax max v(xcol.vpp) from=$&ta to=$&tb
meas tran vpmin min v(xcol.vpp) from=$&ta to=$&tb
let vmid = (vpmax + vpmin)/2
let te1 = -1
let te2 = -1
meas tran te1 when v(xcol.vpp)=$&vmid rise=1 from=$&ta to=$&tb
meas tran te2 when v(xcol.vpp)=$&vmid rise=last from=$&ta to=$&tb
if ( vpmin < 0 ) | ( te1 < 0 ) | ( te2 < te1 + 2*tk )
  echo "energy: vpp did not cycle twice over ops 4 to 17"
  quit 1
end
let qe = 1
meas tran qe integ i(vdd) from=$&te1 to=$&te2
if qe >= 0
  echo "energy: the vdd charge was not measured"
  quit 1
end
let energy_ops = (te2 - te1)/tk
let energy_pj = -qe*vd/energy_ops*1e12
echo "energy_ops = $&energy_ops"
echo "energy_pj = $&energy_pj"
.endc
.end
