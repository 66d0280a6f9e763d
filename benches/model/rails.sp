model block: the generator's rails through the read's wake and its operations, on the bctp's load
* the sequencer (benches/seq.inc, d_cosim) wakes the pump (cells/pump.spice) and the generator
* (cells/vgen.spice) as in the read's pattern (benches/readpat.inc): the rails start at the read's
* levels, pd falls at 10 ns, req is high, so operations follow one another as rdy allows. the
* drivers (sized as in cells/column.spice) drive the bctp (its precharge gates on pre, q's gates
* on psg, the boost capacitors on bst, the bitline precharge on vblp) and one cell's gate on wl;
* the bitlines are c_bl and c_blb from the bitline block (cbl, cblb from the bench script). no
* latch: the bitlines are not restored. prints, for each operation k from 0 (the first after
* rdy), the rails as its psg command rises: rail_vpsg_k, rail_vblp_k (v)
.include benches/seq.inc
.param tck=4n cbl=140f cblb=140f
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vreq req 0 {vdd}
Vwe we 0 0
Vdin din 0 0
Vdout dout 0 0
Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c
+ sae_c sap_c we_c pd_int gclk seqd
Xpump gclk pump_en vpp vpp_ok vdd 0 pump
Xgen gen_en gen_fast vblp vpsg vpp vdd 0 vgen
Xdwl wl_c pd_int wl vpp vdd 0 wldrv wpo=1 wno=1.5 wnu=0.7 wpg=0.5 wng=0.7
Xdpre pre_c pd_int pre vpp vdd 0 wldrv wpo=1.5 wno=2.5 wnu=1 wpg=0.5 wng=0.7
Xdpsg psg_c pd_int psg vpsg vdd 0 wldrv
XdBST bst_c pd_int bst vblp vdd 0 bstdrv
Xb bl blb sa sab pre 0 psg bst vblp vdd 0 bctp
Xc bl wl 0 0 cell1t1c
Cbl bl 0 {cbl}
Cblb blb 0 {cblb}
.ic v(vpp)={vdd+2.0} v(vblp)={vdd/2} v(vpsg)={vdd/2+1.3}
.save v(psg_c) v(vpsg) v(vblp) v(vdd)
.tran 200p 1750n
.control
set num_threads=1
run
let vh = v(vdd)[0]/2
* the psg command's rising edges in the run
let up = v(psg_c) gt vh
let m = length(up)
let upa = up[0,m-2]
let upb = up[1,m-1]
let nrise = mean((1 - upa)*upb)*(m - 1)
let n = 0
let k = 0
while k < nrise
  let kk = k + 1
  let tp = -1
  meas tran tp when v(psg_c)=$&vh rise=$&kk
  if tp < 0
    echo "rails: psg edge $&kk not found"
    quit 1
  end
  let vp = -1
  let vb = -1
  meas tran vp find v(vpsg) at=$&tp
  meas tran vb find v(vblp) at=$&tp
  if ( vp < 0 ) | ( vb < 0 )
    echo "rails: a level measure failed"
    quit 1
  end
  echo "rail_vpsg_$&k = $&vp"
  echo "rail_vblp_$&k = $&vb"
  let n = n + 1
  let k = k + 1
end
if n < 8
  echo "rails: only $&n operations"
  quit 1
end
echo "rail_ops = $&n"
.endc
.end
