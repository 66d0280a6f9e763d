model block: the bctp's charge-transfer switch q, drain current against gate, drain and source
* bctp (cells/bctp.spice) with q's terminals on sources: psg (gate), sa (drain), bl (source); pre
* and res low, so the precharge and restore devices on sa and bl are off and i(vd) is q's drain
* current (plus their off-state leakage). the body is at vss as in the cell. appends to q.dat,
* for each source level in turn, a sweep of the drain inside a sweep of the gate (column 2: q's
* current, A)
Vss vss 0 0
Vdd vdd 0 {vdd}
Vblp vblp 0 {vdd/2}
Vg psg 0 0
Vd sa 0 0
Vs bl 0 0
Vblb blb 0 {vdd/2}
Vsab sab 0 {vdd}
Xb bl blb sa sab vss vss psg vss vblp vdd vss bctp
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach vs 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7
  alter vs dc = $vs
  dc vd 0.5 3.0 0.05 vg 0.5 3.0 0.025
  let iq = -i(vd)
  wrdata q.dat iq
end
echo "q_done = 1"
.endc
.end
