# fpd_core.tcl: the drawn core of FOYPD, one pixel pair (A, B) and its two CDS columns, on IHP
# SG13G2 (thick-oxide sg13_hv devices and cap_cmim), for Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fpd_core.tcl
# writes build/layout/fpd_core.gds (top cell fpd_core, flat). The schematic it matches is
# build/netlist/fpd_core.spice (make corenet).
#
# Floorplan (um; origin at the lower left; the core is 24 um wide, the column pair's pitch):
#   top      two pixels at a 12 um pitch, row lines rst tx sel and vrd across both
#            sink row (M_snk), then the NMOS switch row (M_on M_off M_sw(R,S) M_n)
#            one n-well at vdd: PMOS switch row (M_swp(R,S) M_p), loads M_ld of S, then of R
#            followers M_fol of S, then of R, each in its own n-well tied to its output
#   bottom   one column of ten MIM units (0.5 pF, 18.26 um square, 20 um pitch): a dummy, then
#            A_R A_S B_R B_S B_S B_R A_S A_R, then a dummy
# Matching: column B is column A mirrored about x = 12 um, pixels included, so the pair sees the
# same layout. Each hold's two units sit symmetrically about the MIM column's centre (common
# centroid), so a gradient of the MIM's capacitance along the column gives every hold the same
# total. The bottom plates are one Metal5 sheet at vss (the dummies' top plates too); each top
# plate leaves on TopMetal1 to the right and drops to a Metal3 stub (all stubs alike), which
# joins its hold's Metal4 line; the four h lines run the full length of the column, so each sees
# the same wire, with vss lines between them (h_R from h_S, and A from B) up to the switches.
# The photodiode node pd ramps under light; its wiring is kept to Metal1 and shielded from fd
# (extracted pd-to-fd coupling 0.003 fF; 0.06 fF drifted the held signal 1.7 % in 20 us).
# Wiring: Metal2 on device terminals (the kit's generator), Metal3 horizontal, Metal4 vertical.

# ---- device sizes, as in build/netlist/fpd_core.spice (W, L in um) -------------------------------
set W_rst 0.3 ; set L_rst 0.6      ;# pixel reset
set W_tx  0.5 ; set L_tx  0.6      ;# transfer gate
set W_sf  4   ; set L_sf  1        ;# pixel source follower
set W_sel 2   ; set L_sel 0.6      ;# row select
set W_snk 2   ; set L_snk 8        ;# column sink
set W_on  0.5 ; set L_on  0.6      ;# sink gate switches M_on, M_off
set W_sw  1   ; set L_sw  0.6      ;# hold switch, NMOS
set W_swp 1   ; set L_swp 0.5      ;# hold switch, PMOS
set W_tn  2   ; set L_tn  0.6      ;# test switch, NMOS
set W_tp  2   ; set L_tp  0.5      ;# test switch, PMOS
set W_fol 20  ; set L_fol 4        ;# hold follower, drawn as 2 fingers
set W_ld  16  ; set L_ld  4        ;# follower load, drawn as 2 fingers
set C_W 18.26                      ;# MIM unit side (0.5 pF)

# ---- floorplan --------------------------------------------------------------------------------
set CW 24.0         ;# core width
set CX 12.0         ;# centre line, the mirror axis
set CPITCH 20.0     ;# MIM unit pitch
set NCAP 10         ;# 8 units and 2 dummies
set ISL 22.93       ;# x of each unit's TopMetal1-to-Metal3 drop, right of the MIM column
set CCOV 15         ;# TopMetal1 over each MIM: a strip 15 % wide (2.7 um), so neighbouring
                    ;# top plates face each other over 2.7 um, not 17.9 um (less coupling)
set XR 4.0          ;# local x of the h line of hold R (column A; B is mirrored)
set XS 8.0          ;# local x of the h line of hold S
set XRO 1.0         ;# local x of the Metal4 line of output r
set XF 5.9          ;# local x of the centre of the followers, loads and sink
set XSO 10.9        ;# local x of the Metal4 line of output s (above it, the column bus)
set XSH 6.0         ;# local x of the vss line that shields h_R from h_S
set XST 3.0         ;# left end of every MIM unit's Metal3 stub (all stubs equal)
set XCOL 10.9       ;# local x of the column bus below the sink
set XVT 9.97        ;# local x of the vtest line
set XVDD 0.3        ;# local x of the vdd line at each side
set XTB 6.2         ;# local x of the tstb link between the switch rows
set XG 1.8          ;# local x of the sink-gate link

# ---- small geometry helpers (a device is centred on its own origin) ---------------------------
proc r3 {v} {return [format %.3f $v]}
proc sd {l} {return [expr {$l/2.0 + 0.19}]}     ;# centre to source/drain Metal2 strip
proc ha {l} {return [expr {$l/2.0 + 0.34}]}     ;# half width of the active
proc gy {w} {return [expr {$w/2.0 + 0.22}]}     ;# centre to gate contact row
proc py {w} {return [expr {$w/2.0 + 0.37}]}     ;# half height of the poly
set X0 0.0 ; set SX 1                           ;# local x -> core x (SX = -1 mirrors column B)
proc X {x} {global X0 SX; return [expr {$X0 + $SX*$x}]}
proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    if {$a > $b} {set t $a; set a $b; set b $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [r3 $a]um [r3 $y1]um [r3 $b]um [r3 $y2]um
    paint $layer
}
# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2; ends overrun by e
proc hw {layer x1 x2 y {w 0.3} {e 0.15}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1-$e}] [expr {$y-$w/2}] [expr {$x2+$e}] [expr {$y+$w/2}]
}
proc vw {layer x y1 y2 {w 0.3} {e 0.15}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x-$w/2}] [expr {$y1-$e}] [expr {$x+$w/2}] [expr {$y2+$e}]
}
proc pad {layer x y {wx 0.4} {wy 0.4}} {
    rect $layer [expr {$x-$wx/2}] [expr {$y-$wy/2}] [expr {$x+$wx/2}] [expr {$y+$wy/2}]
}
# one via cut (0.19 um in a 0.2 um contact); vias n = 1..4 join Metal n and n+1
proc via {n x y} {pad via$n $x $y 0.2 0.2}
# a stack of vias from Metal a up to Metal b, with pads on the metals in between
proc stack {x y a b {wx 0.4} {wy 0.4}} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} {pad m$n $x $y $wx $wy}
    }
}
# a tap strip: diffusion, one row of contacts, Metal1 (type hvpsd/hvpsc or hvnsd/hvnsc)
proc tap {kind x1 x2 y} {
    if {$kind == "p"} {set d hvpsd; set c hvpsc} else {set d hvnsd; set c hvnsc}
    rect $d $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect $c [expr {$x1+0.07}] [expr {$y-0.13}] [expr {$x2-0.07}] [expr {$y+0.13}]
    rect m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}
# Metal2 on a gate contact row the wiring does not use, to the minimum Metal2 area
proc gpad {x y {e 0.5}} {rect m2 [expr {$x-0.14}] [expr {$y-0.145}] [expr {$x+0.14}] [expr {$y+$e}]}
# a port label on metal, in the top cell
proc lab {name layer x y} {
    set a [r3 [X $x]]
    box ${a}um [r3 $y]um ${a}um [r3 $y]um
    label $name c $layer
    select area label
    port make
    select clear
}
# a kit device (Magic's generator), centred at local x, core y
proc dev {name type w l nf x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf doports 0 {*}$args
    select cell $name
    set bb [box values]
    set dx [expr {[X $x] - ([lindex $bb 0] + [lindex $bb 2])/2.0}]
    set dy [expr {$y - ([lindex $bb 1] + [lindex $bb 3])/2.0}]
    if {$dx > 0} {move e [r3 $dx]um} elseif {$dx < 0} {move w [r3 [expr {-$dx}]]um}
    if {$dy > 0} {move n [r3 $dy]um} elseif {$dy < 0} {move s [r3 [expr {-$dy}]]um}
    select clear
}

cellname create fpd_core_h
load fpd_core_h

# ---- row heights, from the sizes --------------------------------------------------------------
set wf [expr {$W_fol/2.0}] ; set wl [expr {$W_ld/2.0}]      ;# finger widths
set yCapTop [expr {$NCAP*$CPITCH}]
set yFR [expr {$yCapTop + 0.5 + $wf/2 + 0.62}]                  ;# follower R
set yFS [expr {$yFR + $wf/2 + 1.92 + 1.8 + $wf/2 + 0.62 + 0.1}] ;# follower S (tap, wells apart)
set yLR [expr {$yFS + $wf/2 + 1.92 + 1.8 + $wl/2 + 0.62 + 0.1}] ;# load R, in the vdd well
set yLS [expr {$yLR + $wl + 2.2}]                               ;# load S
set ySP [expr {$yLS + $wl/2 + 3.8}]                             ;# PMOS switches
set yNS [expr {$ySP + 7.3}]                                     ;# NMOS switches
set ySK [expr {$yNS + 4.6}]                                     ;# sink
set yPT [expr {$yNS + 2.1}]                                     ;# substrate tie between them
set yP  [expr {$ySK + 1.37 + 2.6 + 0.9 + [py $W_sf] + 0.53}]    ;# pixels
set yPX [expr {$yP - [py $W_sf] - 0.53}]                        ;# pixel substrate tie
set yTop [expr {$yP + [gy $W_sf] + 1.3}]
# horizontal Metal3 tracks
set tVssR [expr {$yFR - 2}] ; set tVssS [expr {$yFS - 2}]
set tVddR [expr {$yLR + 1}] ; set tVddS [expr {$yLS + 1}]
set tBfR [expr {$yLR + [gy $wl]}] ; set tBfS [expr {$yLS + [gy $wl]}]
set tShrb [expr {$tBfS + 0.68}] ; set tShsb [expr {$tShrb + 0.6}] ; set tTbP [expr {$tShsb + 0.6}]
set tVt [expr {$ySP + 0.8}]
set yTapL [expr {$yLR + $wl/2 + 1.2}] ; set yTapP [expr {$ySP + 2.0}]
set tTbN [expr {$yTapP + 1.3}] ; set tTN [expr {$tTbN + 0.6}] ; set tShr [expr {$tTN + 0.6}]
set tShs [expr {$tShr + 0.6}] ; set tBn [expr {$tShs + 0.6}]
set tSel [expr {$yPX - 2.1}] ; set tRst [expr {$yPX - 1.5}] ; set tTx [expr {$yPX - 0.9}]
set tVrd [expr {$yP + [gy $W_sf] + 0.95}]

# ---- MIM column (drawn once, not mirrored) ----------------------------------------------------
set X0 0.0 ; set SX 1
set order {D A_R A_S B_R B_S B_S B_R A_S A_R D}
array set hx [list A_R $XR A_S $XS B_S [expr {$CW-$XS}] B_R [expr {$CW-$XR}]]
set half [expr {$C_W/2 + 0.6}]                                  ;# Metal5 plate half width
rect m5 [expr {$CX-$half}] 0.27 [expr {$CX+$half}] [expr {$yCapTop-0.27}]
for {set k 0} {$k < $NCAP} {incr k} {
    set cy [expr {$CPITCH*($k+0.5)}]
    set u [lindex $order $k]
    box [r3 [expr {$CX-$half}]]um [r3 [expr {$cy-$half}]]um [r3 [expr {$CX-$half}]]um [r3 [expr {$cy-$half}]]um
    magic::gencell sg13g2::cap_cmim c$k w $C_W l $C_W ccov $CCOV doports 0
    select clear
    # top plate out to the right on TopMetal1, down through TopVia1 onto a Metal5 island
    rect m6 $CX [expr {$cy-0.82}] [expr {$ISL+0.63}] [expr {$cy+0.82}]
    if {$u == "D"} {
        rect m5 [expr {$CX+$half-0.1}] [expr {$cy-0.6}] [expr {$ISL+0.6}] [expr {$cy+0.6}]
        pad via5 $ISL $cy 0.62 0.62
    } else {
        rect m5 [expr {$ISL-0.6}] [expr {$cy-0.6}] [expr {$ISL+0.6}] [expr {$cy+0.6}]
        pad via5 $ISL $cy 0.62 0.62
        via 4 $ISL $cy ; pad m4 $ISL $cy ; via 3 $ISL $cy
        hw m3 $XST $ISL $cy
        via 3 $hx($u) $cy
    }
}
# the four h lines run the whole column
foreach u {A_R A_S B_S B_R} {vw m4 $hx($u) [expr {$CPITCH/2 - 1}] [expr {$yCapTop}]}
# bottom plates to vss: Via4 onto the vss line at the centre; vss lines between the h lines
rect via4 [expr {$CX-0.4}] [expr {$yCapTop-2.0}] [expr {$CX+0.4}] [expr {$yCapTop-0.6}]
vw m4 $CX [expr {$CPITCH/2 - 1}] $yPX 0.6
foreach x [list $XSH [expr {$CW-$XSH}]] {vw m4 $x [expr {$CPITCH/2 - 1}] $tShrb}
foreach x [list $XSH $CX [expr {$CW-$XSH}]] {
    for {set k 1} {$k < $NCAP} {incr k} {via 4 $x [expr {$CPITCH*$k}]}
    foreach t [list $tVssR $tVssS] {via 3 $x $t}
}

# ---- tracks across both columns (Metal3) --------------------------------------------------------
foreach {t w} [list $tVssR 0.6 $tVssS 0.6 $tVddR 0.6 $tVddS 0.6 $tBfR 0.3 $tBfS 0.3 \
        $tShrb 0.3 $tShsb 0.3 $tVt 0.3 $tShr 0.3 $tShs 0.3 $tBn 0.3 \
        $tSel 0.3 $tRst 0.3 $tTx 0.3 $tVrd 0.6] {
    hw m3 0.15 [expr {$CW-0.15}] $t $w
}
# substrate ties under the NMOS rows, to vss at the centre
foreach y [list $yPT $yPX] {
    tap p 0.4 [expr {$CW-0.4}] $y
    stack $CX $y 1 4
}
# the vdd well: loads, PMOS switches and their taps
rect nwell [expr {$XF-$L_ld-0.53-0.62}] [expr {$yLR-$wl/2-0.62}] [expr {$CW-$XF+$L_ld+0.53+0.62}] [expr {$yTapP+0.82}]
foreach y [list $yTapL $yTapP] {
    tap n [expr {$XF-$L_ld-0.53}] [expr {$CW-$XF+$L_ld+0.53}] $y
    rect m1 0.15 [expr {$y-0.15}] [expr {$CW-0.15}] [expr {$y+0.15}]
}

# ---- one column and its pixel (drawn for A, then mirrored for B) -------------------------------
foreach side {a b} {
    if {$side == "a"} {set X0 0.0; set SX 1} else {set X0 $CW; set SX -1}
    set s $side
    if {$side == "a"} {set pR ra; set pS sa; set pT tsta; set pTb tstab} \
    else {set pR rb; set pS sb; set pT tstb; set pTb tstbb}

    # followers: fingers D S D = vss out vss, gates h
    set fd [expr {$L_fol+0.38}]
    foreach {nm y xh} [list folR $yFR $XR folS $yFS $XS] {
        dev ${nm}_$s pmos $wf $L_fol 2 $XF $y
        set xw1 [expr {$XF-$fd-0.15-0.62}] ; set xw2 [expr {$XF+$fd+0.15+0.62}]
        set ytap [expr {$y+[gy $wf]+0.88}]
        rect nwell $xw1 [expr {$y-$wf/2-0.62}] $xw2 [expr {$ytap+0.82}]
        foreach x [list [expr {$XF-$fd}] [expr {$XF+$fd}]] {via 2 $x [expr {$y-2}]}
        # gate strap over both fingers, to the hold's h line
        set g1 [expr {$XF-$fd/2}] ; set g2 [expr {$XF+$fd/2}]
        hw m3 $g1 $g2 [expr {$y+[gy $wf]}]
        via 2 $g1 [expr {$y+[gy $wf]}] ; via 2 $g2 [expr {$y+[gy $wf]}]
        via 3 $xh [expr {$y+[gy $wf]}]
        # well tap, tied to the output
        tap n [expr {$xw1+0.62}] [expr {$xw2-0.62}] $ytap
    }
    # output r: follower R's source and its well tap, load R's drains
    hw m3 $XRO $XF [expr {$yFR+2}] ; via 2 $XF [expr {$yFR+2}] ; via 3 $XRO [expr {$yFR+2}]
    set ytR [expr {$yFR+[gy $wf]+0.88}]
    rect m1 [expr {$XRO-0.2}] [expr {$ytR-0.15}] [expr {$XF}] [expr {$ytR+0.15}]
    stack $XRO $ytR 1 4
    vw m4 $XRO [expr {$yFR+2}] [expr {$yLR-1}]
    # output s
    hw m3 $XF $XSO [expr {$yFS+2}] ; via 2 $XF [expr {$yFS+2}] ; via 3 $XSO [expr {$yFS+2}]
    set ytS [expr {$yFS+[gy $wf]+0.88}]
    rect m1 [expr {$XF}] [expr {$ytS-0.15}] [expr {$XSO+0.2}] [expr {$ytS+0.15}]
    stack $XSO $ytS 1 4
    vw m4 $XSO [expr {$yFS+2}] [expr {$yLS-1}]

    # loads: fingers D S D = out vdd out, gates vbsf
    set ldd [expr {$L_ld+0.38}]
    foreach {nm y xo} [list ldR $yLR $XRO ldS $yLS $XSO] {
        dev ${nm}_$s pmos $wl $L_ld 2 $XF $y
        via 2 $XF [expr {$y+1}]
        via 2 [expr {$XF-$ldd/2}] [expr {$y+[gy $wl]}] ; via 2 [expr {$XF+$ldd/2}] [expr {$y+[gy $wl]}]
        hw m3 [expr {min($xo,$XF-$ldd)}] [expr {max($xo,$XF+$ldd)}] [expr {$y-1}]
        via 2 [expr {$XF-$ldd}] [expr {$y-1}] ; via 2 [expr {$XF+$ldd}] [expr {$y-1}]
        via 3 $xo [expr {$y-1}]
    }
    # vbsf tracks joined; vdd line with the well taps
    vw m4 $XRO $tBfR $tBfS ; via 3 $XRO $tBfR ; via 3 $XRO $tBfS
    vw m4 $XVDD $tVddR $yTapP
    foreach y [list $tVddR $tVddS] {via 3 $XVDD $y}
    foreach y [list $yTapL $yTapP] {stack $XVDD $y 1 4}

    # PMOS switches: M_swp R (h_R | col), M_swp S (h_S | col), M_p (vtest | col)
    set xpR [expr {$XR+[sd $L_swp]}] ; set xpS [expr {$XS+[sd $L_swp]}]
    set xpT [expr {$XCOL-[sd $L_tp]}]
    dev swpR_$s pmos $W_swp $L_swp 1 $xpR $ySP
    dev swpS_$s pmos $W_swp $L_swp 1 $xpS $ySP
    dev mp_$s pmos $W_tp $L_tp 1 $xpT $ySP
    stack $XR [expr {$ySP+0.27}] 2 4 0.5 0.3
    stack $XS [expr {$ySP+0.27}] 2 4 0.5 0.3
    hw m3 [expr {$xpR+[sd $L_swp]}] $XCOL [expr {$ySP-0.27}]
    foreach x [list [expr {$xpR+[sd $L_swp]}] [expr {$xpS+[sd $L_swp]}] $XCOL] {via 2 $x [expr {$ySP-0.27}]}
    via 3 $XCOL [expr {$ySP-0.27}]
    vw m4 $XCOL [expr {$ySP-0.27}] $ySK
    # gates from the lower contact rows down to their tracks
    foreach {x w t} [list $xpR $W_swp $tShrb $xpS $W_swp $tShsb $xpT $W_tp $tTbP] {
        vw m2 $x $t [expr {$ySP-[gy $w]}] 0.2 ; via 2 $x $t
    }
    foreach {x w} [list $xpR $W_swp $xpS $W_swp $xpT $W_tp] {gpad $x [expr {$ySP+[gy $w]}]}
    hw m3 0.15 [expr {$CX-0.5}] $tTbP
    vw m4 $XTB $tTbP $tTbN ; via 3 $XTB $tTbP ; via 3 $XTB $tTbN
    # vtest
    via 2 [expr {$xpT-[sd $L_tp]}] $tVt ; via 3 $XVT $tVt
    vw m4 $XVT $tVt [expr {$yNS+0.5}] 0.34

    # NMOS switches: M_on (vbsnk | g), M_off (g | vss), M_sw R (h_R | col), M_sw S, M_n (vtest | col)
    set xon 1.0 ; set xoff 2.6
    set xnR [expr {$XR+[sd $L_sw]}] ; set xnS [expr {$XS+[sd $L_sw]}]
    set xnT [expr {$XCOL-[sd $L_tn]}]
    dev on_$s nmos $W_on $L_on 1 $xon $yNS
    dev off_$s nmos $W_on $L_on 1 $xoff $yNS
    dev swR_$s nmos $W_sw $L_sw 1 $xnR $yNS
    dev swS_$s nmos $W_sw $L_sw 1 $xnS $yNS
    dev mn_$s nmos $W_tn $L_tn 1 $xnT $yNS
    # sink gate node g: M_on and M_off strap, up to M_snk's lower gate contacts
    hw m2 [expr {$xon+[sd $L_on]}] [expr {$xoff-[sd $L_on]}] $yNS 0.2 0
    stack $XG $yNS 2 4
    set ygs [expr {$ySK-[gy $W_snk]}]
    vw m4 $XG $yNS $ygs ; via 3 $XG $ygs
    hw m3 $XG [expr {$XG+0.5}] $ygs ; via 2 [expr {$XG+0.5}] $ygs
    # vbsnk
    set xb [expr {$xon-[sd $L_on]}]
    stack $xb $yNS 2 4
    vw m4 $xb $tBn $yNS ; via 3 $xb $tBn
    # M_off's source to the substrate tie
    set xv [expr {$xoff+[sd $L_on]}]
    via 2 $xv $yNS ; vw m3 $xv $yNS $yPT ; stack $xv $yPT 1 3
    # h lines end on the switches
    stack $XR [expr {$yNS+0.27}] 2 4 0.5 0.3
    stack $XS [expr {$yNS+0.27}] 2 4 0.5 0.3
    vw m4 $XR $yCapTop [expr {$yNS+0.27}]
    vw m4 $XS $yCapTop [expr {$yNS+0.27}]
    # column bus pieces
    hw m3 [expr {$xnR+[sd $L_sw]}] $XCOL [expr {$yNS-0.27}]
    foreach x [list [expr {$xnR+[sd $L_sw]}] [expr {$xnS+[sd $L_sw]}] $XCOL] {via 2 $x [expr {$yNS-0.27}]}
    via 3 $XCOL [expr {$yNS-0.27}]
    # vtest onto M_n
    stack [expr {$xnT-[sd $L_tn]}] [expr {$yNS+0.5}] 2 4
    # gates down to their tracks
    foreach {x w t} [list $xon $W_on $tTbN $xoff $W_on $tTN $xnR $W_sw $tShr $xnS $W_sw $tShs $xnT $W_tn $tTN] {
        vw m2 $x $t [expr {$yNS-[gy $w]}] 0.2 ; via 2 $x $t
    }
    foreach {x w} [list $xon $W_on $xoff $W_on $xnR $W_sw $xnS $W_sw $xnT $W_tn] {gpad $x [expr {$yNS+[gy $w]}] 0.3}
    rect m2 [expr {$xb-0.4}] [expr {$yNS-0.22}] [expr {$xb+0.1}] [expr {$yNS+0.22}]
    rect m2 [expr {$xv-0.1}] [expr {$yNS-0.22}] [expr {$xv+0.4}] [expr {$yNS+0.22}]
    hw m3 0.15 [expr {$CX-0.5}] $tTbN
    hw m3 0.15 [expr {$CX-0.5}] $tTN

    # sink: col | vss
    set xk $XF
    dev snk_$s nmos $W_snk $L_snk 1 $xk $ySK
    set xkc [expr {$xk-[sd $L_snk]}] ; set xkv [expr {$xk+[sd $L_snk]}]
    hw m3 $xkc $XCOL $ySK ; via 2 $xkc $ySK ; via 3 $XCOL $ySK
    via 2 $xkv [expr {$ySK-0.6}] ; vw m3 $xkv $yPT [expr {$ySK-0.6}] ; stack $xkv $yPT 1 3

    # pixel: M_tx (pd | fd), M_rst (fd | vrd), M_sf (vrd | sfs), M_sel (sfs | col)
    set x 0.36
    foreach {nm w l} [list tx $W_tx $L_tx rst $W_rst $L_rst sf $W_sf $L_sf sel $W_sel $L_sel] {
        set xc($nm) [expr {$x+[ha $l]}]
        set x [expr {$xc($nm)+[ha $l]+0.32}]
        set L($nm) $l
        if {$nm == "tx"} {set o {viasrc 0 viadrn 0}} else {set o {}}
        dev ${nm}_$s nmos $w $l 1 $xc($nm) $yP {*}$o
    }
    proc lt {nm} {upvar xc xc L L; return [expr {$xc($nm)-[sd $L($nm)]}]}
    proc rt {nm} {upvar xc xc L L; return [expr {$xc($nm)+[sd $L($nm)]}]}
    # fd
    set xf [lt rst]
    rect m2 [expr {$xf-0.45}] [expr {$yP-0.145}] [expr {$xf+0.1}] [expr {$yP+0.145}]
    set yf [expr {$yP+[gy $W_sf]}]
    via 2 $xf $yP ; vw m3 $xf $yP $yf
    hw m3 $xf $xc(sf) $yf ; via 2 $xc(sf) $yf
    # vrd
    hw m2 [rt rst] [lt sf] $yP 0.2 0
    set xr [expr {([rt rst]+[lt sf])/2}]
    stack $xr $yP 2 4 ; vw m4 $xr $yP $tVrd ; via 3 $xr $tVrd
    # sfs
    hw m2 [rt sf] [lt sel] $yP 0.2 0
    # col
    stack [rt sel] $yP 2 4 ; vw m4 [rt sel] $ySK $yP ; via 3 [rt sel] $ySK
    # pd: Metal1 only, away from fd (the photodiode ramps, and any wire couples it into fd);
    # a Metal1 strip at tx over M_tx's gate shields pd's contacts from fd's
    rect m1 [expr {$xc(tx)-0.16}] [expr {$yP-[gy $W_tx]}] [expr {$xc(tx)+0.16}] [expr {$yP+[gy $W_tx]}]
    rect m1 [expr {[lt tx]-0.4}] [expr {$yP-0.105}] [expr {[lt tx]+0.15}] [expr {$yP+0.105}]
    foreach {nm w} [list tx $W_tx rst $W_rst sel $W_sel] {gpad $xc($nm) [expr {$yP+[gy $w]}]}
    # Metal1 straps: fd from M_tx (no Metal2) to M_rst, and vrd (minimum Metal1 area at M_rst)
    hw m1 [rt tx] [lt rst] $yP 0.21 0
    hw m1 [rt rst] [lt sf] $yP 0.21 0
    # row lines from the lower gate contacts
    foreach {nm w t} [list tx $W_tx $tTx rst $W_rst $tRst sel $W_sel $tSel] {
        vw m2 $xc($nm) $t [expr {$yP-[gy $w]}] 0.2 ; via 2 $xc($nm) $t
    }

    # ports of this side
    lab pd_$s m1 [expr {[lt tx]-0.25}] $yP
    lab col_$s m4 $XCOL [expr {($ySP+$yNS)/2}]
    lab $pR m4 $XRO [expr {($yFR+$yLR)/2}]
    lab $pS m4 $XSO [expr {($yFS+$yLS)/2}]
    lab $pT m3 0.3 $tTN
    lab $pTb m3 0.3 $tTbN
}

# ---- ports on the shared tracks ----------------------------------------------------------------
set X0 0.0 ; set SX 1
foreach {name t} [list vss $tVssR vdd $tVddS vbsf $tBfR shrb $tShrb shsb $tShsb vtest $tVt \
        shr $tShr shs $tShs vbsnk $tBn sel $tSel rst $tRst tx $tTx vrd $tVrd] {
    lab $name m3 3.0 $t
}

# ---- flatten and write ---------------------------------------------------------------------------
select top cell
flatten fpd_core
load fpd_core
file mkdir build/layout
gds write build/layout/fpd_core.gds
puts "fpd_core: [r3 $CW] x [r3 $yTop] um"
quit -noprompt
