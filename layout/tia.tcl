# anser-rx TIA layout: places the kit's Magic device generators (IHP SG13G2), wires them and writes
# build/gds/tia.gds. Run by `make tia-gds`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia.tcl
#
# Scheme: the devices stand in rows. Every MOS and resistor has its own guard ring (a p-tap ring on
# vss, the one substrate ground; a PMOS an n-tap ring in its own n-well, on vdd, or on ns for the
# follower XMsf). Each terminal is taken by a Metal2
# stub into the channel above or below its row, where each net has a horizontal Metal3 track: drain
# strips, gates, a resistor's first end and a MIM's top plate go up; source strips, guard rings, a
# resistor's second end and a MIM's bottom plate go down. A net with tracks in more than one channel
# half gets one vertical Metal4 connector. The ports are labelled on their Metal3 tracks.
# The netlist is spice/tia.sp: device names, sizes and nets follow it (LVS checks them).

# ---------------------------------------------------------------------------------------------
# Devices: name kind sizes nets [flip]. Rows are listed bottom to top, devices left to right.
#   n/p  sg13_lv_nmos/pmos: w (total) l nf [gen {more generator settings}]; nets d g s b. Drains go
#        up, sources down; flip swaps them; a gate rises beside the device's left end, or its right
#        end with gright. dright: unshared fingers, each with its drain on its right-hand strip,
#        which Magic's extraction names the drain: the DAC's diodes and tails, for the benches that
#        find the diodes by drain = gate and sum the tails' drain currents.
#   r    rppd: w l [seg N: N equal straight pieces in series, folded]; nets a b bulk; a on top.
#   c    cap_cmim: w l; nets top bottom.
# ---------------------------------------------------------------------------------------------
set rows {
  {
    {XCi   c {w 73 l 73}                 {nsg vss}}
    {XCq   c {w 20 l 20}                 {vq vss}}
    {XCbf  c {w 36 l 36}                 {nbpf vdd}}
    {XRbf  r {w 0.5 l 96 seg 2}          {nbpf nbp vss}}
    {XRlp  r {w 0.5 l 77 seg 2}          {outp olp vss}}
  }
  {
    {XMoa  n {w 1 l 0.13 nf 1}           {nmo vq tot vss}}
    {XMob  n {w 1 l 0.13 nf 1}           {nsg olp tot vss}}
    {XPoa  p {w 2 l 1 nf 1}              {nmo nmo vdd vdd}}
    {XPob  p {w 2 l 1 nf 1}              {nsg nmo vdd vdd}}
    {XNref n {w 6 l 0.5 nf 2}            {iref iref vss vss}}
    {XNbp  n {w 6 l 0.5 nf 2}            {nbp iref vss vss}}
    {XPbd  p {w 8 l 0.5 nf 2}            {nbp nbp vdd vdd}}
    {XPu0  p {w 0.5 l 0.5 nf 1}          {nf nbpf vdd vdd}}
    {XPu1  p {w 0.5 l 0.5 nf 1}          {s1 nbpf vdd vdd}}
    {XSp1  p {w 1 l 0.13 nf 1}           {nd reach0 s1 vdd}}
    {XSn1  n {w 1 l 0.13 nf 1}           {s1 reach0 nf vss}}
    {XPu2  p {w 1 l 0.5 nf 2}            {s2 nbpf vdd vdd}}
    {XSp2  p {w 2 l 0.13 nf 2}           {nd reach1 s2 vdd}}
    {XSn2  n {w 2 l 0.13 nf 2}           {s2 reach1 nf vss}}
    {XPu4  p {w 2 l 0.5 nf 4}            {s4 nbpf vdd vdd}}
    {XSp4  p {w 4 l 0.13 nf 4}           {nd reach2 s4 vdd}}
    {XSn4  n {w 4 l 0.13 nf 4}           {s4 reach2 nf vss}}
    {XNf   n {w 6 l 0.5 nf 1 dright 1}   {nf nf vss vss}}
    {XNd   n {w 6 l 0.5 nf 1 dright 1}   {nd nd vss vss}}
    {XNt1  n {w 48 l 0.5 nf 12 dright 1} {t1 nf vss vss}}
    {XNu1  n {w 48 l 0.5 nf 12 dright 1} {u1 nd vss vss}}
    {XMd1b n {w 8 l 0.13 nf 2}           {vdd vq u1 vss} flip}
    {XMr1  n {w 8 l 0.13 nf 2}           {vdd vq t1 vss} flip}
    {XMr2  n {w 8 l 0.13 nf 2}           {vdd vq t2 vss} flip}
    {XMd2b n {w 8 l 0.13 nf 2}           {vdd vq u2 vss} flip}
    {XNu2  n {w 48 l 0.5 nf 12 dright 1} {u2 nd vss vss}}
    {XNt2  n {w 48 l 0.5 nf 12 dright 1} {t2 nf vss vss}}
    {XM6   n {w 2 l 0.13 nf 1}           {vq vq vss vss}}
    {XR6   r {w 0.5 l 6.4}               {vq vdd vss}}
  }
  {
    {XNot  n {w 0.5 l 160 nf 1}          {tot iref vss vss}}
  }
  {
    {XMsf  p {w 780 l 0.13 nf 130 gright 1} {vss in ns ns} flip}
    {XRsf  r {w 2 l 3.5}                 {ns vdd vss}}
    {XM2   n {w 48 l 0.13 nf 12}         {ng1 ns vss vss}}
    {XRD2  r {w 2 l 1}                   {ng1 vdd vss}}
    {XRB   r {w 2 l 2}                   {vss in vss}}
    {XMsk  n {w 8 l 0.15 nf 2}           {in nsg vss vss}}
    {XM1   n {w 90 l 0.13 nf 18}         {na ng1 in vss}}
    {XRL1  r {w 3 l 4}                   {na vdd vss}}
    {XMd1a n {w 8 l 0.13 nf 2}           {na vq u1 vss}}
    {XMf1  n {w 8 l 0.13 nf 2}           {na nc t1 vss}}
    {XM3   n {w 28 l 0.13 nf 14}         {nb na vss vss}}
    {XR3   r {w 2 l 8}                   {nb vdd vss}}
    {XMf2  n {w 8 l 0.13 nf 2}           {nb outp t2 vss}}
    {XMd2a n {w 8 l 0.13 nf 2}           {nb vq u2 vss}}
    {XM4   n {w 8 l 0.13 nf 4}           {nc nb vss vss}}
    {XR4   r {w 2 l 6.4}                 {nc vdd vss}}
    {XM5   n {w 8 l 0.13 nf 4}           {outp nc vss vss}}
    {XR5   r {w 2 l 6.4}                 {outp vdd vss}}
  }
}
# Ports in the order of spice/tia.sp's subcircuit.
set ports {in outp vdd vss iref reach2 reach1 reach0}

# Spacing (um): between devices in a row (wider beside the follower's n-well, which sits at ns and
# not at vdd), track pitch and width, margins of a channel.
set gap 1.2
set wellgap 2.4
set pitch 0.6
set trackw 0.24
set margin 0.5

# ---------------------------------------------------------------------------------------------
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
# A via of Magic contact type $via at (x, y); its metals are painted by the caller.
proc cut {via x y {h 0.1}} { rect $via [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# Generate one device with Magic's device-generator call (magic::gencell and the kit's sg13g2::
# generators); returns its instance name.
# Magic drops a new use that lands on an identical one, so each device is generated at a place of
# its own (far below the layout) and each row is first put together at a height of its own.
proc make {name kind sizes} {
    global made
    box values 0 [expr {-1000 - 100 * [incr made]}] 0 [expr {-1000 - 100 * $made}]
    set w [dict get $sizes w]; set l [dict get $sizes l]
    switch $kind {
        n - p {
            set nf [dict get $sizes nf]
            set gen [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            # per-finger width; gate bars at both ends (no Metal2 on them); guard ring without its
            # top contacts and metal, so the gate's Metal1 can leave over it
            set extra [expr {[dict exists $sizes gen] ? [dict get $sizes gen] : {}}]
            magic::gencell sg13g2::$gen $name w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 1 \
                conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 1 gtc 0 full_metal 0 \
                doverlap [expr {[dict exists $sizes dright] ? 0 : 1}] {*}$extra
        }
        r { magic::gencell sg13g2::rppd $name w $w l $l b 0 bar 0 }
        c {
            # the generator stops at 30 um a side; the kit's rule MIM.g allows 5625 um2 (75 um square)
            magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 75 lmax 75
        }
    }
    return $name
}
proc bbox {inst} { select cell $inst; return [box values] }
proc at {inst label} {
    if {[catch {goto $inst/$label} err]} { return {} }
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Any error ends Magic with a non-zero status (make tia-gds passes it on).
if {[catch {

# ---------------------------------------------------------------------------------------------
# 1. Generate every device, then place the rows.
load tia
set made 0
set placed {}
set r 0
foreach row $rows {
    set x 0
    set rowh 0
    foreach dev $row {
        lassign $dev name kind sizes nets flip
        set seg [expr {[dict exists $sizes seg] ? [dict get $sizes seg] : 1}]
        set parts {}
        if {$seg > 1} {
            set ls [expr {double([dict get $sizes l]) / $seg}]
            for {set i 0} {$i < $seg} {incr i} {
                lappend parts [list ${name}_$i [dict replace $sizes l $ls]]
            }
        } else {
            lappend parts [list $name $sizes]
        }
        set i 0
        foreach part $parts {
            lassign $part iname isizes
            make $iname $kind [dict remove $isizes seg]
            lassign [bbox $iname] x1 y1 x2 y2
            set g $gap
            if {$name eq "XMsf" || [lindex $placed end 0] eq "XMsf"} { set g $wellgap }
            if {$x > 0} { set x [expr {$x + $g}] }
            select cell $iname
            move to [snap $x] [expr {1000 * $r}]
            # nets of this piece: a series string's inner nodes are ${name}_m$i
            set pnets $nets
            if {$seg > 1} {
                set a [expr {$i == 0 ? [lindex $nets 0] : "${name}_m[expr {$i-1}]"}]
                set b [expr {$i == $seg-1 ? [lindex $nets 1] : "${name}_m$i"}]
                # alternate ends so that the string folds: even pieces a on top, odd ones b on top
                if {$i % 2} { set pnets [list $b $a [lindex $nets 2]] } else { set pnets [list $a $b [lindex $nets 2]] }
            }
            lappend placed [list $iname $kind $isizes $pnets $r $flip]
            set x [expr {$x + $x2 - $x1}]
            set rowh [expr {max($rowh, $y2 - $y1)}]
            incr i
        }
    }
    # devices hang from the row's top: drains, gates and resistors' first ends (the signal nodes)
    # get short stubs up; sources and rings (mostly vss) take the long way down
    foreach p $placed {
        if {[lindex $p 4] != $r} continue
        lassign [bbox [lindex $p 0]] x1 y1 x2 y2
        select cell [lindex $p 0]
        move to $x1 [snap [expr {$y1 + $rowh - ($y2 - $y1)}]]
    }
    incr r
}

# ---------------------------------------------------------------------------------------------
# 2. Terminals: {net x y dir how}, y where the row was put together (1000 um x its index). how: strip (a MOS diffusion strip's
#    Metal1: a via to the stub), m2 (a resistor's end, where the generator put Metal2),
#    gate (Metal1 from the gate bar over the ring's open top to a via), ring (via on the guard
#    ring's bottom Metal1), top (MIM top plate, TopMetal1), bot (MIM bottom plate, Metal5).
set terms {}
set tops {}
set pads {}
foreach p $placed {
    lassign $p iname kind sizes nets r flip
    lassign [bbox $iname] x1 y1 x2 y2
    set top $y2
    switch $kind {
        n - p {
            lassign $nets d g s b
            if {$flip eq "flip"} { lassign [list $s $d] d s }
            set nf [dict get $sizes nf]
            set w [dict get $sizes w]
            # strips: {x net dir}. Shared diffusions: strip k at x0 + k dx, drains (even k) up,
            # sources (odd k) down; the gate leaves at the first source strip's x (free above the
            # gate bar) and the ring's via sits under the first drain strip (free below).
            # dright: unshared fingers (the generator's doverlap 0), each with its drain on its
            # right-hand strip (up) and its source on the left (down).
            set strips {}
            if {[dict exists $sizes dright]} {
                for {set i 0} {$i < $nf} {incr i} {
                    set lab [expr {$nf > 1 ? $i : ""}]
                    lassign [at $iname D$lab] xd ys
                    set xs [lindex [at $iname S$lab] 0]
                    lappend strips [list [expr {min($xd,$xs)}] $s down] [list [expr {max($xd,$xs)}] $d up]
                }
                set xg [lindex $strips [expr {$nf > 1 ? 2 : 0}] 0]
                set xring [lindex $strips 1 0]
                set xmid [expr {([lindex $strips 0 0] + [lindex $strips 1 0]) / 2.0}]
            } else {
                if {$nf > 1} { set first [at $iname D0]; set second [at $iname S1] } \
                else         { set first [at $iname D];  set second [at $iname S] }
                set x0 [lindex $first 0]; set ys [lindex $first 1]
                set dx [expr {[lindex $second 0] - $x0}]
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend strips [list [expr {$x0 + $k * $dx}] [expr {$k % 2 ? $s : $d}] [expr {$k % 2 ? "down" : "up"}]]
                }
                # gright: the gate leaves at the last source strip instead
                set xg [expr {$x0 + $dx}]
                if {[dict exists $sizes gright]} { set xg [expr {$x0 + ($nf % 2 ? $nf : $nf - 1) * $dx}] }
                set xring $x0
                set xmid [expr {$x0 + $dx / 2.0}]
            }
            set k 0
            foreach strip $strips {
                lassign $strip xk net dir
                # a finger under 0.5 um: its end strips' Metal1 is under the minimum area
                set narrow [expr {double($w) / $nf < 0.5 && ($k == 0 || $k == [llength $strips] - 1) ? ($k ? "right" : "left") : ""}]
                # the strip's via to its stub sits at the strip's end on the stub's side, so that
                # a strip carries no Metal2 beside its neighbours of the other net
                set off [expr {max(0, double($w) / $nf / 2 - 0.22)}]
                set yk [expr {$dir eq "up" ? $ys + $off : $ys - $off}]
                lappend terms [list $net $xk $yk $dir strip $r $narrow]
                incr k
            }
            set yg [lindex [at $iname G] 1]
            set yb [lindex [at $iname B] 1]
            # the ring's top side lies as far above the cell's middle as its bottom side below
            set ringtop [expr {$y1 + $y2 - $yb}]
            set ygv [expr {$ringtop + 0.55}]
            # the gate's stub rises beside the device, in the gap to its neighbour, away from the
            # drain stubs (Miller capacitance): left of it, or right with gright
            set xv [expr {[dict exists $sizes gright] ? $x2 + $gap / 2.0 : $x1 - $gap / 2.0}]
            lappend terms [list $g $xv $yg up gate $r $ygv $xg]
            # a single finger's bottom gate contact is under Metal1's minimum area: widen it sideways
            # (below the strips' ends, clear of the ring's sides)
            if {$nf == 1} {
                set ygb [expr {2 * $ys - $yg}]
                lappend pads [list $iname [expr {$xmid - 0.4}] [expr {$ygb - 0.08}] \
                    [expr {$xmid + 0.4}] [expr {$ygb + 0.08}]]
            }
            # unshared fingers have a gate contact each, top and bottom: Metal1 bars join them
            if {[dict exists $sizes dright] && $nf > 1} {
                set xa [expr {[lindex $strips 0 0] - 0.1}]
                set xb [expr {[lindex $strips end 0] + 0.1}]
                set ygb [expr {2 * $ys - $yg}]
                lappend pads [list $iname $xa [expr {$yg - 0.08}] $xb [expr {$yg + 0.08}]]
                lappend pads [list $iname $xa [expr {$ygb - 0.08}] $xb [expr {$ygb + 0.08}]]
            }
            lappend terms [list $b $xring $yb down ring $r]
            set top [expr {max($y2, $ygv + 0.2)}]
        }
        r {
            lassign $nets a bb bulk
            set p1 [at $iname R1]; set p2 [at $iname R2]; set pb [at $iname B]
            lappend terms [list $a {*}$p1 up m2 $r]
            lappend terms [list $bb {*}$p2 down m2 $r]
            set w [dict get $sizes w]
            lappend terms [list $bulk [expr {[lindex $pb 0] - $w/2.0 - 0.3}] [lindex $pb 1] down ring $r]
        }
        c {
            lassign $nets ct cb
            lassign [at $iname C1] cx cy
            lassign [at $iname C2] ex ey
            lappend terms [list $ct $cx $cy up top $r]
            lappend terms [list $cb [expr {$ex - 0.6}] $ey down bot $r]
        }
    }
    dict set tops $iname [expr {$top - 1000 * $r}]
}

# ---------------------------------------------------------------------------------------------
# 3. Channels and tracks. Channel k lies under row k (channel nrows above the last row); its lower
#    half takes the up terminals of row k-1, its upper half the down terminals of row k.
set nrows [llength $rows]
set rowtop {}
for {set r 0} {$r < $nrows} {incr r} { lappend rowtop 0 }
foreach p $placed {
    set r [lindex $p 4]
    lset rowtop $r [expr {max([lindex $rowtop $r], [dict get $tops [lindex $p 0]])}]
}
set halves {}
foreach t $terms {
    lassign $t net x y dir how r
    set key [expr {$dir eq "up" ? "[expr {$r+1}] lo" : "$r hi"}]
    if {![dict exists $halves $key]} { dict set halves $key {} }
    if {[lsearch -exact [dict get $halves $key] $net] < 0} { dict lappend halves $key $net }
}
# bottom of each row, and y of each track (dict "k half net")
set rowbot {}
set tracky {}
set y 0
for {set k 0} {$k <= $nrows} {incr k} {
    set lo [expr {[dict exists $halves "$k lo"] ? [dict get $halves "$k lo"] : {}}]
    set hi [expr {[dict exists $halves "$k hi"] ? [dict get $halves "$k hi"] : {}}]
    set i 0
    foreach net [concat $lo $hi] {
        set half [expr {$i < [llength $lo] ? "lo" : "hi"}]
        dict set tracky "$k $half $net" [snap [expr {$y + $margin + $i * $pitch}]]
        incr i
    }
    set y [expr {$y + 2 * $margin + max(0, $i - 1) * $pitch}]
    if {$k < $nrows} {
        lappend rowbot [snap [expr {$y + $margin}]]
        set y [expr {$y + $margin + [lindex $rowtop $k] + $margin}]
    }
}
# move the rows to their places; terminals follow
foreach p $placed {
    lassign $p iname kind sizes nets r
    lassign [bbox $iname] x1 y1
    select cell $iname
    move to $x1 [snap [expr {$y1 + [lindex $rowbot $r] - 1000 * $r}]]
}
set moved {}
foreach t $terms {
    lassign $t net x y dir how r yv
    set dy [expr {[lindex $rowbot $r] - 1000 * $r}]
    set t [lreplace $t 2 2 [expr {$y + $dy}]]
    if {$how eq "gate"} { set t [lreplace $t 6 6 [expr {$yv + $dy}]] }
    lappend moved $t
}
set terms $moved

foreach pad $pads {
    lassign $pad iname x1 y1 x2 y2
    set r [lindex [lsearch -inline -index 0 $placed $iname] 4]
    set dy [expr {[lindex $rowbot $r] - 1000 * $r}]
    rect metal1 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

# ---------------------------------------------------------------------------------------------
# 4. Wires. Track extents first: every terminal's x, and the connector's x where a net has tracks
#    in more than one channel half.
proc trackkey {t} {
    lassign $t net x y dir how r
    return [expr {$dir eq "up" ? "[expr {$r+1}] lo $net" : "$r hi $net"}]
}
set span {}
foreach t $terms {
    set key [trackkey $t]
    set x [lindex $t 1]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { dict set span $key [list $x $x] }
}
# Metal4 taken by the MIM plates' via stacks (x, y from, y to)
set m4used {}
foreach t $terms {
    lassign $t net x y dir how
    if {$how in {top bot}} {
        set yt [dict get $tracky [trackkey $t]]
        lappend m4used [list $x [expr {$yt - 0.15}] [expr {$yt + 0.75}]]
    }
}
set connectors {}
foreach net [lsort -unique [lmap t $terms {lindex $t 0}]] {
    set keys [lsearch -all -inline -glob [dict keys $span] "* $net"]
    set keys [lmap k $keys {expr {[lindex $k 2] eq $net ? $k : [continue]}}]
    if {[llength $keys] < 2} { continue }
    set ys [lmap k $keys {dict get $tracky $k}]
    set ylo [tcl::mathfunc::min {*}$ys]; set yhi [tcl::mathfunc::max {*}$ys]
    # start at the middle of the net's terminals, step aside until no Metal4 is within reach
    set xs [lmap t $terms {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
    set x0 [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    for {set i 0} {$i < 400} {incr i} {
        set xc [snap [expr {$x0 + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.65}]]
        set ok 1
        foreach u [concat $m4used $connectors] {
            lassign $u ux ua ub
            if {abs($ux - $xc) < 0.65 && $ua < $yhi + 0.6 && $ub > $ylo - 0.6} { set ok 0; break }
        }
        if {$ok} break
    }
    lappend connectors [list $xc [expr {$ylo - 0.15}] [expr {$yhi + 0.15}] $net]
    foreach k $keys {
        lassign [dict get $span $k] a b
        dict set span $k [list [expr {min($a,$xc)}] [expr {max($b,$xc)}]]
    }
}

# tracks (Metal3), at least 0.8 um long
dict for {k ab} $span {
    lassign $ab a b
    set a [expr {$a - 0.2}]; set b [expr {$b + 0.2}]
    if {$b - $a < 0.8} { set m [expr {($a + $b) / 2}]; set a [expr {$m - 0.4}]; set b [expr {$m + 0.4}] }
    set yt [dict get $tracky $k]
    rect metal3 $a [expr {$yt - $trackw/2}] $b [expr {$yt + $trackw/2}]
}
# connectors (Metal4) and their vias to the tracks
foreach c $connectors {
    lassign $c xc ya yb net
    rect metal4 [expr {$xc - 0.15}] $ya [expr {$xc + 0.15}] $yb
    dict for {k ab} $span {
        if {[lindex $k 2] eq $net} { cut via3 $xc [dict get $tracky $k] }
    }
}
# terminals: a stub to the track and a via
foreach t $terms {
    lassign $t net x y dir how r yv
    set yt [dict get $tracky [trackkey $t]]
    set e [expr {$dir eq "up" ? 0.15 : -0.15}]
    switch $how {
        m2 {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + $e}]
            cut via2 $x $yt
        }
        strip {
            # a narrow finger's end strip: its Metal1 widened outwards, away from the gate bars
            if {$yv eq "left"}  { rect metal1 [expr {$x - 0.55}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}] }
            if {$yv eq "right"} { rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.55}] [expr {$y + 0.105}] }
            rect metal2 [expr {$x - 0.1}] [expr {$y - $e}] [expr {$x + 0.1}] [expr {$yt + $e}]
            cut via1 $x $y
            cut via2 $x $yt
        }
        gate {
            set xg [lindex $t 7]
            rect metal1 [expr {$xg - 0.15}] $y [expr {$xg + 0.15}] $yv
            rect metal1 [expr {min($x, $xg) - 0.15}] [expr {$yv - 0.15}] [expr {max($x, $xg) + 0.15}] [expr {$yv + 0.15}]
            rect metal2 [expr {$x - 0.1}] [expr {$yv - 0.15}] [expr {$x + 0.1}] [expr {$yt + $e}]
            cut via1 $x $yv
            cut via2 $x $yt
        }
        ring {
            # a Metal1 tab below the ring's bottom side, and the via on it
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$yt + $e}]
            cut via1 $x [expr {$y - 0.45}]
            cut via2 $x $yt
        }
        top {
            # TopMetal1 from the plate up past the track; TopVia1, Metal5, Via4, Metal4, Via3 down
            rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$yt + 1.9}]
            rect metal5 [expr {$x - 0.35}] [expr {$yt + 0.45}] [expr {$x + 0.35}] [expr {$yt + 1.55}]
            rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.75}]
            cut via5 $x [expr {$yt + 1.2}] 0.31
            cut via4 $x [expr {$yt + 0.6}]
            cut via3 $x $yt
        }
        bot {
            # Metal5 from the bottom plate down to the track; Via4, Metal4, Via3
            rect metal5 [expr {$x - 0.3}] [expr {$yt + 0.3}] [expr {$x + 0.3}] $y
            rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.75}]
            cut via4 $x [expr {$yt + 0.6}]
            cut via3 $x $yt
        }
    }
}

# ---------------------------------------------------------------------------------------------
# 5. Ports: a label on Metal3 at the left end of each port's first track, in the subcircuit's order.
set i 0
foreach net $ports {
    incr i
    set k [lindex [lmap k [dict keys $span] {expr {[lindex $k 2] eq $net ? $k : [continue]}}] 0]
    set a [lindex [dict get $span $k] 0]
    set yt [dict get $tracky $k]
    box values [snap [expr {$a - 0.2}]] [snap [expr {$yt - 0.1}]] [snap [expr {$a + 0.1}]] [snap [expr {$yt + 0.1}]]
    label $net c metal3
    select area label
    port make $i
}

# ---------------------------------------------------------------------------------------------
# 6. GDS. Magic leaves rppd's EXTBlock (111/0) out of its GDS: it is added to each rppd cell over
#    the resistor's poly and body (128/0) grown by 0.18 um, the size Magic's own output rule asks for.
select top cell
file mkdir build/gds
gds write build/gds/tia.gds
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $py -c {
import klayout.db as db
ly = db.Layout(); ly.read("build/gds/tia.gds")
poly, body, ext = ly.layer(5, 0), ly.layer(128, 0), ly.layer(111, 0)
for cell in ly.each_cell():
    if cell.name.startswith("rppd_"):
        res = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(ext).insert(res.merged().sized(180).merged())
ly.write("build/gds/tia.gds")
} 2>@ stderr
puts "tia: [llength $placed] devices, [llength [dict keys $span]] tracks, [llength $connectors] connectors"
select top cell
puts "tia: bounding box [box values] um"

} err]} {
    puts stderr "layout/tia.tcl: $err"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
