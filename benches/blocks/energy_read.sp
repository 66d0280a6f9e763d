taygeta-sense read energy over a long run of back-to-back reads
* the read bench's slice and sequencer, with the read bench's pattern extended: op 0 write 1,
* ops 1 and 2 read, op 3 write 0, ops 4 to 21 read. the pump refills vpp in bursts a few
* operations apart, so the energy is taken over ops 5 to 21 between the first and the last time
* vpp rises through the middle of its ripple there: whole pump cycles (at least two), vpp at
* the same level at both ends. vpp, vblp and vpsg start at their regulated levels.
*
* figures
*   energy_pj         vdd charge times vdd per operation over that span
*   energy_ops        the operations that span holds
*   pump_cycles       the pump bursts that span holds
*   sequence_errors   operations 5 to 21 not started one idle period after the one before

.include benches/seq.inc
.include cells/column.spice

.param tck=4n iqref=10u
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern: a one-hot chain stepped by each rise of pre (the wake, then the end of each
* operation); we and din change only then, between operations. state k holds operation
* k-1's we and din; state 23 drops req. 100 ps on every bridge
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
as4 s3 pre_d NULL NULL s4 NULL pat_ff0
as5 s4 pre_d NULL NULL s5 NULL pat_ff0
as6 s5 pre_d NULL NULL s6 NULL pat_ff0
as7 s6 pre_d NULL NULL s7 NULL pat_ff0
as8 s7 pre_d NULL NULL s8 NULL pat_ff0
as9 s8 pre_d NULL NULL s9 NULL pat_ff0
as10 s9 pre_d NULL NULL s10 NULL pat_ff0
as11 s10 pre_d NULL NULL s11 NULL pat_ff0
as12 s11 pre_d NULL NULL s12 NULL pat_ff0
as13 s12 pre_d NULL NULL s13 NULL pat_ff0
as14 s13 pre_d NULL NULL s14 NULL pat_ff0
as15 s14 pre_d NULL NULL s15 NULL pat_ff0
as16 s15 pre_d NULL NULL s16 NULL pat_ff0
as17 s16 pre_d NULL NULL s17 NULL pat_ff0
as18 s17 pre_d NULL NULL s18 NULL pat_ff0
as19 s18 pre_d NULL NULL s19 NULL pat_ff0
as20 s19 pre_d NULL NULL s20 NULL pat_ff0
as21 s20 pre_d NULL NULL s21 NULL pat_ff0
as22 s21 pre_d NULL NULL s22 NULL pat_ff0
as23 s22 pre_d NULL NULL s23 NULL pat_ff0
azero s_in pat_zero
awe [s1 s4] we_d pat_or
adin [s1 s2 s3] din_d pat_or
areq s23 req_d pat_inv
aend req_d end_d pat_late
apat [we_d din_d req_d end_d] [we din req run] pat_dac
.model pat_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model pat_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model pat_ff1 d_dff ic=1 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_ff0 d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_or d_or rise_delay=100p fall_delay=100p
.model pat_inv d_inverter rise_delay=100p fall_delay=100p
.model pat_late d_buffer rise_delay=100p fall_delay=40n
.model pat_zero d_pulldown

Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c
+ sae_c sap_c we_c pd_int gclk seqd
Xcol gclk pd_int pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c vpp_ok
+ bl blb wl pre res psg bst sae sap wecol vblp vdd 0 column
Xcore bl blb wl pre res psg bst sae sap wecol din pd_int dout vblp vdd 0 core


.ic v(xcol.vpp)={vdd+2.0} v(vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcore.xcell.sn)=0

.options method=gear
.save v(vdd) i(vdd) v(run) v(pre_c) v(xcol.vpp)

.control
set num_threads=1
stop when v(run) < 0.1
tran 20p 3000n
let vd = v(vdd)[0]
let vh = vd/2
let tk = 36e-9
let seqerr = 0
let ta = -1
let tb = -1
meas tran ta when v(pre_c)=$&vh fall=6
meas tran tb when v(pre_c)=$&vh fall=22
if ( ta < 0 ) | ( tb < 0 )
  echo "energy_read: operations 5 to 21 did not all run"
  quit 1
end
let ops = (tb - ta)/tk
if abs(ops - 16) > 0.05
  let seqerr = seqerr + 1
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
let ncyc = 0
let tx = te1
while ( tx > 0 ) & ( tx < te2 )
  let ty = -1
  let tz = tx + 5n
  meas tran ty when v(xcol.vpp)=$&vmid rise=1 td=$&tz
  if ( ty > tz ) & ( ty <= te2 )
    let ncyc = ncyc + 1
    let tx = ty
  else
    let tx = -1
  end
end
echo "sequence_errors = $&seqerr"
if ( te1 > 0 ) & ( ncyc > 1 )
  let qe = 1
  meas tran qe integ i(vdd) from=$&te1 to=$&te2
  let eops = (te2 - te1)/tk
  let energy = -qe*vd/eops*1e12
  echo "energy_pj = $&energy"
  echo "energy_ops = $&eops"
  echo "pump_cycles = $&ncyc"
else
  echo "energy_read: vpp did not cycle twice over ops 5 to 21"
  quit 1
end
.endc
.end
