taygeta-sense read: the slice with its sequencer writes and reads the critical cell
* the whole schematic slice (cells/column.spice) with the sequencer through d_cosim
* (benches/seq.inc; make seq-lib first), clk 250 mhz, on the read's pattern
* (benches/readpat.inc: write 1, two reads, write 0, fourteen back-to-back reads of 0). the run
* stops 40 ns after req has fallen (the pattern is over), or at 2.5 us. the energy of the same
* pattern is the energy bench's (benches/energy.sp).
*
* figures (the worst over the reads; signal figures signed so that the right polarity is positive)
*   bit_errors        wrong dout_q after a read, a read with no valid dout, or a read not run
*   sequence_errors   operations not run, or not started one idle period after the one before
*                     (delayed by rdy)
*   dvsa0_mv dvsa1_mv sa-node differential at the sae edge; dvbl0_mv dvbl1_mv bitline
*                     differential as the psg command rises
*   gain0 gain1       the bctp's gain, sa-node differential at the sae edge over the bitline
*                     differential as the psg command rises, the lowest over the reads of each
*                     datum (r24)
*   t_access_ns       wl command to dout at vdd/2 on a read of 1, to the low sa node at vdd/2
*                     on a read of 0 (dout does not move then)
*   t_dout_capture_ns the sequencer's capture edge less dout's last rise through vdd/2 before it,
*                     the lowest over the reads of 1 (dout is loaded by the sequencer's input gate
*                     and the controls come through its output buffers: benches/seq.inc)
*   v1_loss_mv        vdd less the storage node 1 ns after wl has fallen, after the write of 1
*   v1_restore_mv     the same after each read of 1; v0_restore_mv: the highest storage node
*                     after each read of 0; v0_write_mv after the write of 0
*   bst_c1_mv         |vdd/2 - bst| at the end of c1 (bst on its level within c1)
*   vsa_boost_v       the boosted sa level as psg rises; sa_boost_mv: that level less vdd
*   vblp_err_mv       |vblp - vdd/2| as each operation starts
*   vpsg_err_mv       |vpsg - (vblp + v_gs of a replica of q at iqref)| as psg rises
*   vpsg_droop_mv     vpsg before the psg edge less its lowest value in the pulse (r6)
*   t_psg_sae_ns      psg line at vdd/2 falling to sae at vdd/2 rising (r9)
*   m_inv_mv          both sa nodes less bst less the boost capacitor's threshold as psg rises:
*                     > 0 inverted
*   m_sat_mv          both sa nodes less (psg - threshold of q) through the pulse: > 0 saturated
*   m_dep_mv          bst + the boost capacitor's threshold less the lower sa node just before
*                     the psg line leaves vpsg: > 0 the signal node is depleted
*   vpp_head_mv       vpp less vdd less the access device's threshold at v_sb = vdd, lowest over
*                     the pattern (a full vdd is written with >= 300 mv)
* thresholds are constant-current (100 na*w/l) values of replicas biased at the slice's own
* nodes through ideal buffers, so that the replicas load nothing.

.include benches/slice.inc
.include benches/readpat.inc

.param iqref=15u

* replicas at the slice's nodes, through ideal buffers. boost capacitor (w=4 l=2): its inversion
* threshold with source and drain at bst's high level, which is vblp through the bst driver
* (bst_level holds bst within 20 mv of it). a replica on bst itself cannot follow: bst swings
* each operation and 200 na recharges the replica's gate at ~10 mv/ns, so it read 0.2 to 0.6 v
Eblp blpc 0 vblp 0 1
Ibc 0 gbc {100n*4/2}
Xbc gbc gbc blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* q (w=4.2 l=1.3), source at vblp: its threshold, and its v_gs at iqref (the vpsg target)
Iqt 0 gqt {100n*4.2/1.3}
Xqt gqt gqt blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
* access device (w=0.42 l=0.5), source at vdd: its threshold at v_sb = vdd
Iat vdd gat {100n*0.42/0.5}
Xat gat gat vdd 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.options method=gear
.save v(vdd) v(clk) v(req) v(run) v(pre_c) v(wl_c) v(psg_c) v(sae_c) v(dout) v(dout_q)
+ v(bl) v(blb) v(xcore.sa) v(xcore.sab) v(bst) v(psg) v(sae)
+ v(wl) v(xcol.vpp) v(vblp) v(xcol.vpsg) v(xcore.xcell.sn)
+ v(gbc) v(gqt) v(gqr) v(blpc) v(gat)

.control
set num_threads=1
* step control: trtol stays at the 1 that the xspice parts set (spice's own 7 moved the
* figures by tens of mv); tstep does not cap the step below 200 ps (doc/benches.rst)
stop when v(run) < 0.1
tran 200p 2500n
* a failed meas keeps a vector's old value: each is preset to a value it cannot take and checked
let nfail = 0
let tck = 4e-9
let vd = v(vdd)[0]
let vh = vd/2
let tk = 36e-9
let tend = time[length(time) - 1]
let dbl = v(bl) - v(blb)
let dsa = v(xcore.sa) - v(xcore.sab)
let vtbc = v(gbc) - v(blpc)
let vtq = v(gqt) - v(blpc)
let minsa = (v(xcore.sa) + v(xcore.sab) - abs(v(xcore.sa) - v(xcore.sab)))/2
let vtgt = v(gqr)
let ninv = minsa - v(bst) - vtbc
let nsat = minsa - v(psg) + vtq
let nhead = v(xcol.vpp) - v(gat)

* the operations: pre falls on the first edge of each; an operation lasts 32 ns and the next
* starts one idle period (4 ns) after it ends
let tstart = vector(19)
let seqerr = 0
let nop = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let tsk = -1
  let tek = -1
  meas tran tsk when v(pre_c)=$&vh fall=$k
  if tsk > 0
    meas tran tek when v(pre_c)=$&vh rise=1 td=$&tsk
  end
  if ( tsk < 0 ) | ( tek < 0 )
    let seqerr = seqerr + 1
  else
    let nop = nop + 1
    if abs(tek - tsk - 32e-9) > 0.5e-9
      let seqerr = seqerr + 1
    end
    if $k > 1
      let tprev = tstart[$k - 1]
      if ( tprev > 0 ) & ( abs(tsk - tprev - tk) > 0.5e-9 )
        let seqerr = seqerr + 1
      end
    end
  end
  let tstart[$k] = tsk
end
if tstart[1] < 0
  echo "read: no operation started"
  quit 1
end
let vblperr = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let t0 = tstart[$k]
  if t0 > 0
    let vb = -1
    meas tran vb find v(vblp) at=$&t0
    if vb < 0
      let nfail = nfail + 1
    end
    if abs(vb - vh)*1e3 > vblperr
      let vblperr = abs(vb - vh)*1e3
    end
  end
end

* the reads: ops 1 and 2 hold a 1, ops 4 to 17 a 0
let berr = 0
let dvsa1 = 1e4
let dvsa0 = 1e4
let dvbl1 = 1e4
let dvbl0 = 1e4
let gain1 = 1e4
let gain0 = 1e4
let ngbad = 0
let tacc = 0
let vboost = 1e4
let droop = 0
let gap = 1e4
let tcapm = 1e4
let nread = 0
let minv = 1e4
let msat = 1e4
let mdep = 1e4
let bstc1 = -1e4
let vpsgerr = 0
foreach k 1 2 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let t0 = tstart[$k + 1]
  let bit = 1
  let s = 1
  if $k > 3
    let bit = 0
    let s = -1
  end
  if ( t0 < 0 ) | ( t0 + tk > tend )
    echo "read: op $k did not run"
    let berr = berr + 1
  else
    let nread = nread + 1
    let twl = -1
    let tpsg = -1
    let tpsgf = -1
    let tsae = -1
    let tdo = -1
    let tw = t0 + 1e-9
    meas tran twl when v(wl_c)=$&vh rise=1 td=$&tw
    let tw = t0 + 2e-9
    meas tran tpsg when v(psg_c)=$&vh rise=1 td=$&tw
    if ( twl < 0 ) | ( tpsg < 0 )
      echo "read: op $k has no wl or psg command"
      let nfail = nfail + 1
    else
      meas tran tpsgf when v(psg)=$&vh fall=1 td=$&tpsg
      meas tran tsae when v(sae)=$&vh rise=1 td=$&tpsg
      if bit = 1
        meas tran tdo when v(dout)=$&vh rise=1 td=$&twl
      else
        meas tran tdo when v(xcore.sa)=$&vh fall=1 td=$&twl
      end
      * the sequencer's capture edge (doc/sequencer.rst): clk's rise that starts c6, two periods
      * after the rise that starts c4, which the sae command follows by its clock-to-output
      let tsaec = -1
      let te4 = -1
      let tcap = -1
      meas tran tsaec when v(sae_c)=$&vh rise=1 td=$&tpsg
      let tw = tsaec - tck
      meas tran te4 when v(clk)=$&vh rise=1 td=$&tw
      let tw = te4 + 1.5*tck
      meas tran tcap when v(clk)=$&vh rise=1 td=$&tw
      if ( tpsgf < 0 ) | ( tsae < 0 ) | ( tsaec < 0 ) | ( te4 < 0 ) | ( tcap < 0 )
        echo "read: op $k has no psg fall, sae edge or capture edge"
        let nfail = nfail + 1
      else
        * a read of 1: dout's last rise through vdd/2 before the capture edge, against that edge
        if bit = 1
          let tdl = -1
          meas tran tdl when v(dout)=$&vh rise=last from=$&twl to=$&tcap
          let mk = -tck
          if tdl > 0
            let mk = tcap - tdl
          else
            if tdo > 0
              let mk = tcap - tdo
            end
          end
          if mk*1e9 < tcapm
            let tcapm = mk*1e9
          end
        end
        if tdo < 0
          echo "read: op $k: dout never became valid"
          let berr = berr + 1
          let tdo = tcap
        end
        let dsak = 1e4
        let dblk = 1e4
        let vsak = -1
        let vpsg0 = -1
        let vpsgm = -1
        let vbst1 = -1
        let vtgtk = -1
        meas tran dsak find dsa at=$&tsae
        meas tran dblk find dbl at=$&tpsg
        meas tran vsak find v(xcore.sa) at=$&tpsg
        meas tran vpsg0 find v(xcol.vpsg) at=$&tpsg
        meas tran vtgtk find vtgt at=$&tpsg
        meas tran vpsgm min v(xcol.vpsg) from=$&tpsg to=$&tpsgf
        let tc1 = t0 + 2*4e-9 - 0.1e-9
        meas tran vbst1 find v(bst) at=$&tc1
        if ( abs(dsak) > 1e3 ) | ( abs(dblk) > 1e3 ) | ( vsak < 0 ) | ( vpsg0 < 0 ) | ( vpsgm < 0 ) | ( vbst1 < -0.5 ) | ( vtgtk < 0 )
          echo "read: op $k: a level measure failed"
          let nfail = nfail + 1
        end
        * the margins: inverted as psg rises, saturated through the pulse (from the psg line at
        * 90 % of its swing until it falls 50 mv below vpsg), depleted at that same instant, just
        * as the line leaves vpsg
        let mi = 1e4
        let ms = 1e4
        let md = -1e4
        let tsat0 = -1
        let v90 = 0.9*vpsg0
        meas tran tsat0 when v(psg)=$&v90 rise=1 td=$&tpsg
        let tdep = -1
        let v95 = vpsg0 - 0.05
        meas tran tdep when v(psg)=$&v95 fall=1 td=$&tsat0
        meas tran mi find ninv at=$&tpsg
        if ( tsat0 > 0 ) & ( tdep > tsat0 )
          meas tran ms min nsat from=$&tsat0 to=$&tdep
          meas tran md find ninv at=$&tdep
        end
        if ( mi > 1e3 ) | ( ms > 1e3 ) | ( md < -1e3 )
          echo "read: op $k: a margin measure failed"
          let nfail = nfail + 1
        end
        if mi*1e3 < minv
          let minv = mi*1e3
        end
        if ms*1e3 < msat
          let msat = ms*1e3
        end
        if -md*1e3 < mdep
          let mdep = -md*1e3
        end
        let tq = tcap + 3e-9
        let qk = -1
        meas tran qk find v(dout_q) at=$&tq
        if qk < -0.5
          let nfail = nfail + 1
        end
        let qbit = 0
        if qk > vh
          let qbit = 1
        end
        if qbit <> bit
          let berr = berr + 1
        end
        let dsam = s*dsak*1e3
        let dblm = s*dblk*1e3
        * the bctp's gain of this read: sa-node signal at the sae edge over the bitline signal as
        * psg rises; undefined when the bitline moved the wrong way
        let gk = 1e4
        if dblm > 0
          let gk = dsam/dblm
        else
          echo "read: op $k: the bitline signal has the wrong sign; no gain"
          let ngbad = ngbad + 1
        end
        if bit = 1
          if dsam < dvsa1
            let dvsa1 = dsam
          end
          if dblm < dvbl1
            let dvbl1 = dblm
          end
          if gk < gain1
            let gain1 = gk
          end
        else
          if dsam < dvsa0
            let dvsa0 = dsam
          end
          if dblm < dvbl0
            let dvbl0 = dblm
          end
          if gk < gain0
            let gain0 = gk
          end
        end
        if (tdo - twl)*1e9 > tacc
          let tacc = (tdo - twl)*1e9
        end
        if vsak < vboost
          let vboost = vsak
        end
        if (vpsg0 - vpsgm)*1e3 > droop
          let droop = (vpsg0 - vpsgm)*1e3
        end
        if (tsae - tpsgf)*1e9 < gap
          let gap = (tsae - tpsgf)*1e9
        end
        if abs(vh - vbst1)*1e3 > bstc1
          let bstc1 = abs(vh - vbst1)*1e3
        end
        if abs(vpsg0 - vtgtk)*1e3 > vpsgerr
          let vpsgerr = abs(vpsg0 - vtgtk)*1e3
        end
      end
    end
  end
end

* stored levels 1 ns after the wordline has fallen through vdd/2
let v1loss = 0
let v1rest = 0
let v0write = -1e4
let v0rest = -1e4
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let t0 = tstart[$k + 1]
  if ( t0 > 0 ) & ( t0 + tk < tend )
    let twf = -1
    meas tran twf when v(wl)=$&vh fall=1 td=$&t0
    if twf < 0
      echo "read: op $k: the wordline never fell"
      let nfail = nfail + 1
    else
      let tsn = twf + 1e-9
      let vsn = -1
      meas tran vsn find v(xcore.xcell.sn) at=$&tsn
      let l1 = (vd - vsn)*1e3
      let l0 = vsn*1e3
      if $k = 0
        let v1loss = l1
      end
      if ( $k = 1 ) | ( $k = 2 )
        if l1 > v1rest
          let v1rest = l1
        end
      end
      if $k = 3
        let v0write = l0
      end
      if $k > 3
        if l0 > v0rest
          let v0rest = l0
        end
      end
    end
  end
end
let vhead = 1e4
if nop > 0
  let ta = tstart[1]
  meas tran vhead min nhead from=$&ta to=$&tend
  let vhead = vhead*1e3
end

if nfail > 0
  echo "read: $&nfail measure(s) failed"
  quit 1
end
let bit_errors = berr
let sab = (vboost - vd)*1e3
echo "nreads = $&nread"
echo "dvbl1_mv = $&dvbl1"
echo "dvbl0_mv = $&dvbl0"
* the lowest gain over the reads of each datum, printed only when every read had one
if ngbad = 0
  echo "gain1 = $&gain1"
  echo "gain0 = $&gain0"
end
echo "vsa_boost_v = $&vboost"
echo "sa_boost_mv = $&sab"
echo "bst_c1_mv = $&bstc1"
echo "vblp_err_mv = $&vblperr"
echo "vpsg_err_mv = $&vpsgerr"
echo "vpsg_droop_mv = $&droop"
echo "t_psg_sae_ns = $&gap"
echo "m_inv_mv = $&minv"
echo "m_sat_mv = $&msat"
echo "m_dep_mv = $&mdep"
echo "vpp_head_mv = $&vhead"
echo "v1_restore_mv = $&v1rest"
echo "v0_write_mv = $&v0write"
echo "v0_restore_mv = $&v0rest"
echo "sequence_errors = $&seqerr"
echo "dvsa0_mv = $&dvsa0"
echo "dvsa1_mv = $&dvsa1"
echo "t_access_ns = $&tacc"
echo "t_dout_capture_ns = $&tcapm"
echo "v1_loss_mv = $&v1loss"
echo "bit_errors = $&bit_errors"
.endc
.end
