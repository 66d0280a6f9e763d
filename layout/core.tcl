# the sense core of taygeta-sense (subcircuit core of cells/core.spice), drawn with the
# kit's device generators and wired by hand.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.gds. the bl/blb axis is x = 0: the bl side left, the blb side right.
# rows run from the critical cell (y = 0) up to the n-pair; every row sits on a channel of
# horizontal met2 tracks, nets that span rows run on vertical met3 (sa and sab on met4).

# sizes mirror cells/cell1t1c.spice, cells/bctp.spice and cells/sa.spice
set lhv 0.5                 ;# thick-gate length
set wa  0.42                ;# access device (cell1t1c)
set cs  3.4                 ;# storage mim, square
set wpb 0.7                 ;# bitline precharge
set weq 1.0                 ;# equalise
set wps 0.7                 ;# sa/sab precharge
set wes 0.42                ;# sa/sab equalise
set wq  4.2;  set lq  1.3   ;# q pair
set wr  2.0                 ;# q_r pair
set wbc 6.0;  set lbc 2.0   ;# boost capacitors
set wn  4.0                 ;# n-pair
set wnt 8.0                 ;# tail
set wp  4.0;  set lp  0.35  ;# p-pair, pfet_01v8_lvt
set wph 8.0;  set lph 0.15  ;# head switch, pfet_01v8
set wpi 2.0;  set wni 0.42  ;# sap inverter
set ww  2.0                 ;# column write devices
set wpd 1.0;  set wnd 0.42  ;# din inverter
set wo  1.5;  set wno 0.42  ;# nor and dummy nor: pd pfet, nfets
set wos 0.42                ;# nor and dummy nor: the sa/sab pfet

# verticals of the nets that span rows: bl and blb neighbours on the axis, then sa and sab,
# the other lines in mirrored pairs, pre and the rails outermost: nothing runs beside sa/sab
array set vx {bl -0.5 blb 0.5 vss {-12.5 12.5} sa -3.0 sab 3.0 vdd {-13.5 13.5} pre {-11.5 11.5}
              din {-6.5 6.5} dinb {-7.5 7.5} pd -8.5 sap 8.5 sapb -9.5 dout 9.5 doutd -10.5}
set ports {bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss}

array set model {n nfet_g5v0d10v5 p pfet_g5v0d10v5 pl pfet_01v8_lvt p18 pfet_01v8}
# generator offsets: diffusion below the cell centre, gate pad above the diffusion
array set doff {n 0.155 p 0.18 pl 0.18 p18 0.18}
array set goff {n 0.39 p 0.435 pl 0.435 p18 0.435}

proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2]; paint $layer }
proc via1 {x y} {
    rect m1 [expr $x-0.13] [expr $y-0.16] [expr $x+0.13] [expr $y+0.16]
    rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
    rect m2 [expr $x-0.16] [expr $y-0.14] [expr $x+0.16] [expr $y+0.14]
}
proc via2 {x y} {
    rect m3 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
    rect via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]
    rect m2 [expr $x-0.185] [expr $y-0.14] [expr $x+0.185] [expr $y+0.14]
}

load core
set y 0.0
set chn 0
set up {}
set xmax 0.0

# a track of net (kind g: gates from below, s: s/d and ties from above) in the current channel
proc reach {net kind x {ch 0}} {
    global trk span chn pads
    if {$ch == 0} { set ch $chn }
    set key $ch/$net/$kind
    # a net listed once in a channel: gates and s/d share its track
    if {![info exists trk($key)]} { set key $ch/$net/[string map {g s s g} $kind] }
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) a b
    set span($key) [list [expr min($a,$x)] [expr max($b,$x)]]
    lappend pads($key) $x
    return $trk($key)
}

# a channel: the gate nets of the row below (in the order given, rails as shields, then any
# other), then the s/d nets of the row above
proc chan {gnets sdnets} {
    global y up trk chn
    incr chn
    set nets {}
    foreach n $gnets { lappend nets $n/g }
    foreach u $up {
        set n [lindex $u 0]
        if {[lsearch $nets $n/g] < 0 && [lsearch $sdnets $n] < 0} { lappend nets $n/g }
    }
    foreach n $sdnets { lappend nets $n/s }
    set y0 [expr $y + 0.55]
    set i 0
    foreach n $nets {
        # "-": an empty slot, which keeps sa/sab off their neighbours
        if {![string match -/* $n]} { set trk($chn/$n) [expr $y0 + 0.6 * $i] }
        incr i
    }
    foreach u $up {
        lassign $u net x ytop
        set ty [reach $net g $x]
        rect m1 [expr $x-0.115] [expr $ytop-0.1] [expr $x+0.115] $ty
        via1 $x $ty
    }
    set up {}
    set y [expr $y0 + 0.6 * ($i - 1) + 0.55]
}

# a down terminal: m1 from (x, ytop) to the net's track below, via1 there
proc drop {net x ytop} {
    set ty [reach $net s $x]
    rect m1 [expr $x-0.115] $ty [expr $x+0.115] [expr $ytop+0.1]
    via1 $x $ty
}

# a row of devices {name type w l {left gate right}} centred on x = xc, in groups split by
# "gap": a group's devices abut, its first guard ring is tied at its lower left corner to
# vss (nfets) or vdd (pfets, which share one well over the group)
proc row {devs {xc 0.0}} {
    global y up model doff goff xmax
    set items {}
    set tw -0.1
    set glc 1
    foreach d $devs {
        if {$d eq "gap"} { lappend items gap; set tw [expr $tw + 2.0]; set glc 1; continue }
        lassign $d name t w l nets
        # neighbours' rings overlap: only the left device contacts the shared side
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$model($t) \
                   w $w l $l nf 1 guard 1 topc 1 botc 0 glc $glc]
        set glc 0
        lassign [cellname list property $c FIXED_BBOX] bx1 by1 bx2 by2
        lappend items [list $d $c [expr $bx2 / 200.0] [expr $by2 / 200.0]]
        set tw [expr $tw + $bx2 / 100.0 + 0.1]
    }
    lappend items gap
    set x [expr $xc - $tw / 2.0]
    set x0 {}
    set top $y
    set gtop $y
    load core
    foreach it $items {
        if {$it eq "gap"} {
            if {[string match p* $t]} {
                # one well over the group, no notches between wells of unequal devices
                set m [expr {$t eq "p" ? 0.475 : 0.265}]
                rect nwell [expr $x0 - $m] [expr $y - $m] [expr $x - 0.1 + $m] [expr $gtop + $m]
            }
            set x [expr $x + 1.9]
            set x0 {}
            set gtop $y
            continue
        }
        lassign $it d c hx hy
        lassign $d name t w l nets
        if {$x0 eq ""} {
            set x0 $x
            set body [expr {$t eq "n" ? "vss" : "vdd"}]
            rect viali [expr $x-0.085] [expr $y-0.085] [expr $x+0.085] [expr $y+0.085]
            rect m1 [expr $x-0.115] [expr $y-0.145] [expr $x+0.115] [expr $y+0.145]
            drop $body $x $y
        }
        set cx [expr $x + $hx]
        set cy [expr $y + $hy]
        box 0 0 0 0
        getcell $c child 0 0 parent [g $cx] [g $cy]
        identify $name
        set dtop [expr $cy + $w / 2.0 - $doff($t)]
        set dbot [expr $dtop - $w]
        set ptop [expr $dtop + $goff($t)]
        set sd [expr $l / 2.0 + 0.145]
        lassign $nets sn gn dn
        if {$gn eq "dum"} {
            # dummy: gate bridged to its left strip, both strips on the body net
            set sx [expr $cx - $sd]
            rect m1 [expr $sx-0.115] [expr $dtop-0.1] [expr $sx+0.115] $ptop
            rect m1 [expr $sx-0.115] [expr $ptop-0.23] $cx $ptop
            set sn $body; set dn $body
        } else {
            lappend up [list $gn $cx $ptop]
        }
        drop $sn [expr $cx - $sd] $dbot
        drop $dn [expr $cx + $sd] $dbot
        set x [expr $cx + $hx + 0.1]
        set gtop [expr max($gtop, $cy + $hy)]
        set top [expr max($top, $cy + $hy)]
    }
    set xmax [expr max($xmax, abs($xc) + $tw / 2.0)]
    set y $top
}

# critical cell: access device left of bl, storage mim further left over channel 1
chan {} {sn bl vss}
set ycs [expr $trk(1/sn/s)]
row [list [list MA n $wa $lhv {sn wl bl}]] -2.0
# bitline precharge and equalise
chan {wl} {vss bl vblp blb vdd}
row [list [list MPB n $wpb $lhv {vblp pre bl}] [list MEQ n $weq $lhv {bl pre blb}] \
             [list MPBB n $wpb $lhv {blb pre vblp}]]
# p-pair in common centroid (a b b a), dummies, head switch halves at the ends; one vdd well
chan {pre} {vss bl head blb vdd}
set wp2 [expr $wp / 2.0]
row [list [list MPH1 p18 [expr $wph/2] $lph {vdd sapb head}] [list DP1 pl $wp2 $lp {- dum -}] \
             [list MP1 pl $wp2 $lp {bl blb head}] [list MPB1 pl $wp2 $lp {head bl blb}] \
             [list MPB2 pl $wp2 $lp {blb bl head}] [list MP2 pl $wp2 $lp {head blb bl}] \
             [list DP2 pl $wp2 $lp {- dum -}] [list MPH2 p18 [expr $wph/2] $lph {head sapb vdd}]]
# column write, mirrored
chan {sapb vss bl - blb} {vss w0 bl blb w1}
row [list [list MWD n $ww $lhv {vss dinb w0}] [list MW n $ww $lhv {w0 we bl}] \
             [list MWB n $ww $lhv {blb we w1}] [list MWDB n $ww $lhv {w1 din vss}]]
# nfets of the two nors (pd side), the sap and din inverters
chan {dinb we din} {- vss sapb dinb dout doutd}
row [list [list MNI n $wni $lhv {sapb sap vss}] [list MD4 n $wno $lhv {vss pd doutd}] \
          [list MO4 n $wno $lhv {dout pd vss}] [list MND n $wnd $lhv {vss din dinb}]]
# pfets: the dummy nor (sa side) and the dout nor (sab side) back to back, one vdd well; their
# gates meet the sa/sab tracks of the channel above
chan {vdd pd din sap vss} {vdd ndm doutd sapb dinb no dout}
row [list [list MPI p $wpi $lhv {sapb sap vdd}] [list MD1 p $wo $lhv {vdd pd ndm}] \
          [list MD2 p $wos $lhv {ndm sa doutd}] [list MO2 p $wos $lhv {dout sab no}] \
          [list MO1 p $wo $lhv {no pd vdd}] [list MPD p $wpd $lhv {vdd din dinb}]]
# sa/sab precharge and the q_r pair, mirrored, the sa/sab equaliser on the axis, the nors' sa/sab
# nfets at the ends
chan {pd din sap vss sa sab} {vss doutd dout vdd bl sa sab blb}
row [list [list MD3 n $wno $lhv {doutd sa vss}] [list MPS n $wps $lhv {vdd pre sa}] \
          [list MR n $wr $lhv {sa res bl}] [list MES n $wes $lhv {sa pre sab}] \
          [list MRB n $wr $lhv {blb res sab}] \
          [list MPSB n $wps $lhv {sab pre vdd}] [list MO3 n $wno $lhv {vss sab dout}]]
# q pair in common centroid, dummies at the ends
chan {sa sab - pre res} {vss bl blb sa - sab}
set wq2 [expr $wq / 2.0]
row [list [list DQ1 n $wq2 $lq {- dum -}] [list MQ1 n $wq2 $lq {bl psg sa}] \
             [list MQB1 n $wq2 $lq {blb psg sab}] [list MQB2 n $wq2 $lq {sab psg blb}] \
             [list MQ2 n $wq2 $lq {sa psg bl}] [list DQ2 n $wq2 $lq {- dum -}]]
# boost capacitors in common centroid (b a a b), dummies at the ends
chan {psg} {vss bst}
set wbc2 [expr $wbc / 2.0]
row [list [list DB1 n $wbc2 $lbc {- dum -}] [list MBCB1 n $wbc2 $lbc {bst sab bst}] \
             [list MBC1 n $wbc2 $lbc {bst sa bst}] [list MBC2 n $wbc2 $lbc {bst sa bst}] \
             [list MBCB2 n $wbc2 $lbc {bst sab bst}] [list DB2 n $wbc2 $lbc {- dum -}]]
# n-pair in common centroid, dummies, the tail in quarters at the ends (row no taller than the pair)
chan {} {sa - sab - vss tail}
set wn2 [expr $wn / 2.0]
set wnt4 [expr $wnt / 4.0]
row [list [list MNT3 n $wnt4 $lhv {tail sae vss}] [list MNT1 n $wnt4 $lhv {vss sae tail}] \
             [list DN1 n $wn2 $lhv {- dum -}] \
             [list MN1 n $wn2 $lhv {tail sab sa}] [list MNB1 n $wn2 $lhv {tail sa sab}] \
             [list MNB2 n $wn2 $lhv {sab sa tail}] [list MN2 n $wn2 $lhv {sa sab tail}] \
             [list DN2 n $wn2 $lhv {- dum -}] \
             [list MNT2 n $wnt4 $lhv {tail sae vss}] [list MNT4 n $wnt4 $lhv {vss sae tail}]]
chan {sa - sab - vdd sae} {}

# storage capacitor: top plate (met4) on sn through a via stack left of it, bottom plate on vss
set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cs l $cs]
lassign [cellname list property $c FIXED_BBOX] bx1 by1 bx2 by2
load core
set xcs [expr -3.3 - $bx2 / 200.0 - 0.6]
box 0 0 0 0
getcell $c child 0 0 parent [g $xcs] [g $ycs]
identify CS
set xs [expr $xcs - $cs / 2.0 - 0.73 - 1.4 - 0.25]
reach sn s $xs 1
via2 $xs $ycs
rect m3 [expr $xs-0.25] [expr $ycs-0.25] [expr $xs+0.25] [expr $ycs+0.25]
rect via3 [expr $xs-0.16] [expr $ycs-0.16] [expr $xs+0.16] [expr $ycs+0.16]
rect m4 [expr $xs-0.2] [expr $ycs-0.2] $xcs [expr $ycs+0.2]
set xb [expr $xcs + 1.6]
set yb [reach vss s $xb 1]
via2 $xb $yb
set xmax [expr max($xmax, abs($xs) + 0.5)]

# rail tracks run the width of their channel and shield its other tracks
foreach key [array names trk] {
    lassign [split $key /] ch
    foreach k [array names span $ch/*] {
        lassign $span($k) a b
        lappend ext($ch) $a $b
    }
}
foreach key [array names trk] {
    lassign [split $key /] ch net
    if {$net eq "vss" || $net eq "vdd"} {
        set span($key) [list [tcl::mathfunc::min {*}$ext($ch)] [tcl::mathfunc::max {*}$ext($ch)]]
    }
}
# bl and blb tracks run the same length, so that each sees the same loads (sa and sab balance
# over the rows: the q pair has sa outside, the boost capacitors sab)
foreach key [array names span] {
    lassign [split $key /] ch net kind
    set mate [string map {bl blb blb bl} $net]
    if {[info exists span($ch/$mate/$kind)] && $mate ne $net} {
        set m 0.0
        foreach v [concat $span($key) $span($ch/$mate/$kind)] { set m [expr max($m, abs($v))] }
        set sym($key) [list [expr -$m] $m]
    }
}
foreach key [array names sym] { set span($key) $sym($key) }
# tracks, then verticals; a port with no vertical runs to the nearer edge
set xe [expr $xmax + 0.6]
foreach key [array names span] {
    lassign [split $key /] ch net kind
    lassign $span($key) a b
    set ty $trk($key)
    if {[info exists vx($net)]} {
        foreach v $vx($net) {
            set a [expr min($a, $v)]; set b [expr max($b, $v)]
            via2 $v $ty
            if {$net eq "sa" || $net eq "sab"} {
                rect m3 [expr $v-0.31] [expr $ty-0.2] [expr $v+0.31] [expr $ty+0.2]
                rect via3 [expr $v-0.16] [expr $ty-0.16] [expr $v+0.16] [expr $ty+0.16]
                rect m4 [expr $v-0.2] [expr $ty-0.2] [expr $v+0.2] [expr $ty+0.2]
            }
        }
        lappend vy($net) $ty
    } elseif {[lsearch $ports $net] >= 0} {
        if {$a + $b <= 0} { set a [expr -$xe]; set lx $a } else { set b $xe; set lx [expr $b-0.4] }
        box [g $lx] [g [expr $ty-0.15]] [g [expr $lx+0.4]] [g [expr $ty+0.15]]
        label $net c m2
        port make [expr [lsearch $ports $net] + 1]
    }
    # sa/sab: narrow tracks, less load on the signal nodes; where two via pads on one stand closer
    # than the m2 spacing, the gap between them is filled to the pads' height
    set hw [expr {$net eq "sa" || $net eq "sab" ? 0.07 : 0.15}]
    rect m2 [expr $a-0.3] [expr $ty-$hw] [expr $b+0.3] [expr $ty+$hw]
    if {$hw < 0.14 && [info exists pads($key)]} {
        set xs [lsort -real [concat $pads($key) [expr {[info exists vx($net)] ? $vx($net) : {}}]]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set x1 [lindex $xs [expr $i-1]]; set x2 [lindex $xs $i]
            if {$x2 - $x1 < 0.185 + 0.185 + 0.14} { rect m2 $x1 [expr $ty-0.14] $x2 [expr $ty+0.14] }
        }
    }
}
# bl and blb: equal length
set ylo [expr min([tcl::mathfunc::min {*}$vy(bl)], [tcl::mathfunc::min {*}$vy(blb)])]
set yhi [expr max([tcl::mathfunc::max {*}$vy(bl)], [tcl::mathfunc::max {*}$vy(blb)])]
set vy(bl) [list $ylo $yhi]; set vy(blb) [list $ylo $yhi]
foreach net [array names vy] {
    set lo [expr [tcl::mathfunc::min {*}$vy($net)] - 0.3]
    set hi [expr [tcl::mathfunc::max {*}$vy($net)] + 0.3]
    foreach v $vx($net) {
        if {$net eq "sa" || $net eq "sab"} {
            # sa/sab: minimum-width met4, above every other track
            rect m4 [expr $v-0.15] [expr $lo+0.135] [expr $v+0.15] [expr $hi-0.135]
        } else {
            rect m3 [expr $v-0.2] $lo [expr $v+0.2] $hi
        }
    }
    set v [lindex $vx($net) 0]
    if {[lsearch $ports $net] >= 0} {
        box [g [expr $v-0.2]] [g $lo] [g [expr $v+0.2]] [g [expr $lo+0.4]]
        label $net c m3
        port make [expr [lsearch $ports $net] + 1]
    }
}
file mkdir build/layout
select top cell
gds write build/layout/core.gds
quit -noprompt
