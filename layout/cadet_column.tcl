# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cadet_column.tcl
# draws cadet_column and each of its cells into build/layout/CELL.gds

if {[tech name] ne "ihp-sg13g2"} {
    puts stderr "cadet_column.tcl: run with the ihp-sg13g2 magicrc, not technology [tech name]"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set output [file join $root build layout]
file mkdir $output
cd $output

# column frame
set half 3.7
set pitch 3.05
set bl -3.38
set vdd_strap -1.9
set vddp_strap 1.9

# bitlines and VSS on metal2, VDD and VDDP on metal3, through every cell of the array
proc straps {bottom top} {
    global bl vdd_strap vddp_strap
    foreach x [list $bl 0 [expr {-$bl}]] {
        rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
    foreach x [list $vdd_strap $vddp_strap] {
        rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
}

proc bitcell {} {
    global half bl pitch vdd_strap
    begin cadet_bitcell

    # pull-down and access strip, 0.15 um access devices on dogbone ends
    rect ndiff -1.59 0 1.59 0.3
    rect ndiff -3.23 0.075 3.23 0.225
    foreach x [list $bl -1.44 0 1.44 [expr {-$bl}]] {
        contact ndc $x 0.15
    }
    rect poly -3.16 -0.5 -1.66 0.405
    rect poly 1.66 -0.5 3.16 0.405
    foreach x {-0.63 -0.32 0.19 0.5} {
        rect poly $x -0.18 [expr {$x + 0.13}] 0.48
    }

    # pull-ups, 1 um long on a 0.15 um strip
    rect pdiff -1.29 1.535 1.29 1.685
    foreach x {-1.44 0 1.44} {
        contact pdc $x 1.61
    }
    rect poly -1.22 1.355 -0.22 1.865
    rect poly 0.22 1.355 1.22 1.865

    # cross-coupled gates; the bars stay 0.1 um clear of the strip so no gate forms between the stacked pair
    rect poly -0.63 0.4 -0.19 1.355
    rect poly 0.19 0.4 0.63 1.355
    contact pc 0.41 0.63
    contact pc -0.41 1.11
    rect m1 -1.59 0 -1.29 1.76
    rect m1 -1.59 0.48 0.56 0.78
    rect m1 1.29 0 1.59 1.76
    rect m1 -0.56 0.96 1.59 1.26

    # wordline
    contact pc -2.41 -0.35
    contact pc 2.41 -0.35
    rect m1 -$half -0.5 $half -0.2

    # supplies, well and well tap
    rect m1 -0.15 1.76 0.15 2.02
    rect m1 -$half 2.02 $half 2.32
    tap nsc 2.17
    rect nwell -1.9 0.85 1.9 2.56
    stack 1 3 $vdd_strap 2.17
    via 1 0 0.15
    via 1 $bl 0.15
    via 1 [expr {-$bl}] 0.15
    straps -0.62 [expr {$pitch - 0.62}]

    pin WL m1 -$half -0.5 $half -0.2
    pin BL m2 [expr {$bl - 0.15}] 1.0 [expr {$bl + 0.15}] 1.3
    pin BLB m2 [expr {-$bl - 0.15}] 1.0 [expr {-$bl + 0.15}] 1.3
    pin VDD m1 -$half 2.02 $half 2.32
    pin VSS m2 -0.15 1.0 0.15 1.3
}

proc precharge {} {
    global half bl vddp_strap
    begin cadet_precharge

    # substrate tie for the upper cells
    tap psc 0.65
    via 1 0 0.65
    rect m2 -0.15 0 0.15 0.65

    # pull-ups and equaliser on one gate line, 0.15 um strips between the contact pads
    # the pull-up gates sit 0.04 um inward of the old pitch so they clear the 0.3 um pads by GatPoly to Activ
    foreach {left right} {-3.38 -2.8 -0.32 0.32 2.8 3.38} {
        rect pdiff $left 2.375 $right 2.525
    }
    foreach x [list $bl -2.8 -0.32 0.32 2.8 [expr {-$bl}]] {
        contact pdc $x 2.45
    }
    foreach x {-3.085 0 3.085} {
        rect poly [expr {$x - 0.065}] 1.0 [expr {$x + 0.065}] 2.78
        contact pc $x 1.15
    }
    rect m1 -$half 1.0 $half 1.3

    # bitlines to the equaliser
    foreach side {1 -1} {
        set strap [expr {$side * $bl}]
        set equaliser [expr {-$side * 0.32}]
        via 1 $strap 2.45
        via 1 $equaliser 2.45
        rect m2 [expr {min($strap, $equaliser)}] 2.26 [expr {max($strap, $equaliser)}] 2.64
        rect m2 [expr {$strap - 0.15}] 0 [expr {$strap + 0.15}] 2.64
    }

    # VDDP rail and well, 1.8 um (NW.b1) above the array's VDD well
    rect m1 -2.95 2.6 -2.65 2.95
    rect m1 2.65 2.6 2.95 2.95
    rect m1 -$half 2.95 $half 3.25
    tap nsc 3.1
    rect nwell -3.84 1.95 3.84 3.49
    stack 1 3 $vddp_strap 3.1
    rect m3 [expr {$vddp_strap - 0.15}] 0 [expr {$vddp_strap + 0.15}] 3.1

    pin PRE_N m1 -$half 1.0 $half 1.3
    pin BL m2 [expr {$bl - 0.15}] 1.0 [expr {$bl + 0.15}] 1.3
    pin BLB m2 [expr {-$bl - 0.15}] 1.0 [expr {-$bl + 0.15}] 1.3
    pin VDDP m1 -$half 2.95 $half 3.25
}

proc write_driver {} {
    global half bl vdd_strap vddp_strap
    begin cadet_write_driver

    # pass devices and inverter pull-downs
    foreach {left right} {-3.53 -2.72 -0.66 0.66 2.72 3.53} {
        rect ndiff $left -1.5 $right -0.9
    }
    foreach x [list $bl -2.87 -0.51 0 0.51 2.87 [expr {-$bl}]] {
        contact ndc $x -1.2
    }
    foreach x {-3.125 3.125} {
        rect poly [expr {$x - 0.065}] -1.68 [expr {$x + 0.065}] -0.3
        contact pc $x -0.45
    }
    rect m1 -$half -0.6 $half -0.3

    # inverter pull-ups
    rect pdiff -0.66 -3.03 0.66 -2.73
    foreach x {-0.51 0 0.51} {
        contact pdc $x -2.88
    }
    rect poly -0.32 -3.21 -0.19 -0.72
    rect poly 0.19 -3.21 0.32 -0.72
    contact pc -0.255 -1.9
    contact pc 0.255 -2.4

    # D_BUF to the left pass device, D_N to the right one and to the second inverter
    rect m1 -3.02 -1.35 -0.36 -1.05
    rect m1 -1.05 -3.03 -0.75 -1.05
    rect m1 -1.05 -3.03 -0.36 -2.73
    rect m1 0.36 -1.35 3.02 -1.05
    rect m1 0.75 -3.03 1.05 -1.05
    rect m1 0.36 -3.03 1.05 -2.73
    rect m1 -0.405 -2.05 1.05 -1.75
    stack 1 4 0.255 -2.4

    # bitlines
    foreach side {-1 1} {
        via 1 [expr {$side * $bl}] -1.2
        rect m2 [expr {$side * $bl - 0.15}] -4.6 [expr {$side * $bl + 0.15}] 0
    }

    # VSS leaves the array's metal2 strap for metal3 on the VDD strap's track, which ends here
    via 1 0 -1.2
    rect m2 -0.15 -1.2 0.15 0
    rect m2 $vdd_strap -1.35 0 -1.05
    via 2 $vdd_strap -1.2
    rect m3 [expr {$vdd_strap - 0.15}] -4.6 [expr {$vdd_strap + 0.15}] -1.2

    # VDDP rail, well and tie; substrate tie for the lower cells
    rect m1 -0.15 -3.36 0.15 -3.03
    rect m1 -$half -3.66 $half -3.36
    tap nsc -3.51
    rect nwell -1.3 -3.9 1.3 -1.85
    stack 1 3 $vddp_strap -3.51
    rect m3 [expr {$vddp_strap - 0.15}] -4.6 [expr {$vddp_strap + 0.15}] 0
    tap psc -4.41 $vdd_strap
    stack 1 3 $vdd_strap -4.41

    pin D m4 0.065 -2.59 0.445 -2.21
    pin WEN m1 -$half -0.6 $half -0.3
    pin BL m2 [expr {$bl - 0.15}] -4.0 [expr {$bl + 0.15}] -3.7
    pin BLB m2 [expr {-$bl - 0.15}] -4.0 [expr {-$bl + 0.15}] -3.7
    pin VDDP m1 -$half -3.66 $half -3.36
    pin VSS m3 [expr {$vdd_strap - 0.15}] -4.0 [expr {$vdd_strap + 0.15}] -3.7
}

proc sense_core {} {
    global half bl
    set int_x -2.7
    set vss_x -3.4
    set vddp_x 3.4

    # supply straps move out to the column edge, clear of the INT and INTB stacks
    rect m3 -2.09 -0.35 -1.71 0
    rect m3 1.71 -0.35 2.09 0
    rect m3 $vss_x -0.35 -1.75 -0.05
    rect m3 1.75 -0.35 $vddp_x -0.05
    rect m3 [expr {$vss_x - 0.19}] -19.91 [expr {$vss_x + 0.19}] -0.05
    rect m3 [expr {$vddp_x - 0.19}] -17.04 [expr {$vddp_x + 0.19}] -0.05

    # input isolation and the two inverters that turn SAE into ISO, in one VDDP well
    rect m1 -$half -0.8 $half -0.5
    tap nsc -0.65
    stack 1 3 1.9 -0.65
    rect m3 1.71 -0.65 2.09 -0.35
    rect nwell -3.84 -2.1 3.84 -0.26
    foreach side {1 -1} {
        set ::mirror $side
        set outer [X $bl]
        set inner [X -2.68]
        rect pdiff [X -3.53] -1.63 [X -2.53] -1.13
        contacts pdc $outer -1.63 0.5
        contacts pdc $inner -1.63 0.5
        rect poly [X -3.19] -2.2 [X -3.06] -0.95
        rect poly [X -3.19] -2.2 [X -2.6] -1.9
        contact pc [X -2.75] -2.05
        stack 1 4 [X -2.75] -2.05

        # the bitline strap steps in to the device; IN and INB continue on the strap's track
        via 1 $inner -1.38
        via 1 $outer -1.38
        rect m2 [expr {$outer - 0.15}] -0.45 [expr {$outer + 0.15}] 0
        rect m2 $outer -0.45 $inner -0.15
        rect m2 [expr {$inner - 0.15}] -1.38 [expr {$inner + 0.15}] -0.15
    }
    set ::mirror 1
    rect m4 -2.75 -2.2 2.75 -1.9
    contact pdc -1.3 -1.28
    contact pdc -0.28 -1.28
    rect pdiff -1.15 -1.355 -0.43 -1.205
    strip pdiff 0.51 -1.73 0.5 0.13 3
    rect ndiff -1.45 -3.05 -0.13 -2.45
    contact ndc -1.3 -2.6
    contact ndc -0.28 -2.6
    # the ISO pull-down's drain pad sits 0.06 um left of the pull-up's drain so it clears the gate by 0.1 um
    contact ndc 0.45 -2.6
    contact ndc 1.3 -2.6
    rect ndiff 0.6 -2.675 1.15 -2.525
    rect poly -0.83 -3.23 -0.7 -0.95
    rect poly 0.7 -2.93 0.83 -1.55
    rect poly 0.7 -2.2 1.34 -1.9
    contact pc -0.765 -2.05
    contact pc 0.765 -2.05
    rect m1 -1.45 -1.43 -1.15 -0.8
    rect m1 0.87 -1.48 1.17 -0.8
    rect m1 -1.45 -3.23 -1.15 -2.6
    rect m1 1.15 -3.23 1.45 -2.6
    rect m1 -0.43 -2.6 -0.13 -1.28
    rect m1 -0.43 -2.2 0.915 -1.9
    via 1 0.51 -1.48
    via 1 1.53 -1.48
    via 1 0.45 -2.6
    rect m2 0.51 -1.67 1.53 -1.29
    rect m2 0.32 -2.6 0.7 -1.48
    stack 2 4 0.51 -2.05
    rect m1 -$half -3.23 $half -2.93
    stack 1 3 -2.3 -3.08
    rect m3 [expr {$vss_x - 0.19}] -3.27 -2.3 -2.89

    # input pair, cross-quad: row 1 has the IN device on the left, row 2 on the right
    set row1 [strip ndiff -0.74 -5.91 2.0 0.36 3]
    dummies $row1 -5.91 2.0 0.36
    set row2 [strip ndiff -0.74 -9.01 2.0 0.36 3]
    dummies $row2 -9.01 2.0 0.36
    contact pc -0.37 -3.6
    rect poly 0.19 -6.61 0.55 -6.09
    rect poly -0.55 -6.83 -0.19 -6.31
    contact pc 0.37 -6.46
    contact pc -0.37 -6.46
    rect poly 0.19 -9.47 0.55 -9.19
    contact pc 0.37 -9.32
    rect m1 [expr {$bl - 0.15}] -3.75 -0.22 -3.45
    rect m1 -0.52 -6.61 [expr {-$bl + 0.15}] -6.31
    rect m1 [expr {$bl - 0.15}] -9.47 0.52 -9.17
    via 1 $bl -3.6
    via 1 [expr {-$bl}] -6.46
    via 1 $bl -9.32
    rect m2 [expr {$bl - 0.15}] -9.32 [expr {$bl + 0.15}] -1.38
    rect m2 [expr {-$bl - 0.15}] -9.32 [expr {-$bl + 0.15}] -1.38

    # open stubs give IN and INB the same three lines and the same strap length
    rect m1 0.22 -3.75 [expr {-$bl + 0.15}] -3.45
    rect m1 [expr {$bl - 0.15}] -6.61 -0.7 -6.31
    rect m1 0.7 -9.47 [expr {-$bl + 0.15}] -9.17
    via 1 [expr {-$bl}] -3.6
    via 1 $bl -6.46
    via 1 [expr {-$bl}] -9.32

    # input pair nodes: INT and INTB leave on metal4, TAIL on metal2 to the tail device
    via 1 0 -4.91
    via 1 0 -8.01
    rect m2 -0.15 -10.85 0.15 -4.91
    foreach side {1 -1} {
        set x [expr {$side * $int_x}]
        via 1 [expr {$side * -0.74}] -4.91
        rect m2 $x -5.06 [expr {$side * -0.74}] -4.76
        stack 2 4 $x -4.91
    }
    stack 1 4 0.74 -7.5
    rect m4 $int_x -7.65 0.74 -7.35
    stack 1 4 -0.74 -8.5
    rect m4 -0.74 -8.65 [expr {-$int_x}] -8.35

    # tail device in two fingers, sense enable line above it and VSS rail below
    strip ndiff -0.51 -11.6 1.5 0.13 3
    foreach x {-0.255 0.255} {
        rect poly [expr {$x - 0.065}] -10.1 [expr {$x + 0.065}] -9.8
        contact pc $x -9.8
    }
    rect m1 -$half -9.95 $half -9.65
    via 1 0 -10.85
    foreach x {-0.51 0.51} {
        rect m1 [expr {$x - 0.15}] -12.0 [expr {$x + 0.15}] -11.4
    }
    rect m1 -$half -12.0 $half -11.7
    stack 1 3 $vss_x -11.85
    foreach x {-1.9 1.9} {
        tap psc -10.85 $x
        rect m1 [expr {$x - 0.15}] -11.7 [expr {$x + 0.15}] -10.85
    }

    # SAE up to the delay inverters on metal3
    stack 1 3 -1.5 -9.8
    rect m3 -1.65 -9.8 -1.35 -2.05
    rect m3 -1.65 -2.2 -0.765 -1.9
    stack 1 3 -0.765 -2.05

    # the tail's gates run on in poly to the resets, through a gap in the well tap
    foreach x {-0.255 0.255} {
        rect poly [expr {$x - 0.065}] -12.92 [expr {$x + 0.065}] -11.78
    }

    # pull-ups in one VDDP well: resets, latch, output inverters
    rect nwell -1.9 -18.18 1.9 -12.2
    foreach side {-1 1} {
        rect nsd [expr {$side * 0.55}] -12.74 [expr {$side * 1.59}] -12.44
        foreach x {0.72 1.07 1.42} {
            contact nsc [expr {$side * $x}] -12.59
        }
    }
    rect m1 -$half -12.74 $half -12.44
    stack 1 3 $vddp_x -12.59
    strip pdiff -0.51 -13.6 0.5 0.13 3
    rect m1 -0.15 -13.5 0.15 -12.74
    stack 1 4 -0.51 -13.35
    rect m4 $int_x -13.5 -0.51 -13.2
    stack 1 4 0.51 -13.35
    rect m4 0.51 -13.5 [expr {-$int_x}] -13.2
    strip pdiff -0.51 -14.53 0.3 0.13 3
    foreach x {-0.255 0.255} {
        rect poly [expr {$x - 0.065}] -14.23 [expr {$x + 0.065}] -13.6
        contact pc $x -13.9
    }
    # the reset gate line keeps its reach to x = -2.25 though poly now feeds it, because its coupling from SAE to
    # LAT and INT balances SAE's coupling to IN on the strap; cut back, it moved the nominal offset from -0.2 to -8.5 mV
    rect m1 -2.25 -14.05 0.405 -13.75
    rect m1 -0.15 -14.71 0.15 -14.38
    rect m1 -$half -15.01 $half -14.71
    stack 1 3 $vddp_x -14.86
    foreach side {-1 1} {
        via 1 [expr {$side * 0.51}] -14.38
        rect m2 [expr {$side * 0.51}] -14.53 [expr {$side * 1.26}] -14.23
    }

    # latch pull-ups ABBA in 0.3 um fingers: LAT, VDDP, LATB, VDDP, LAT
    set latch [strip pdiff -1.36 -16.01 0.3 0.3 5]
    dummies $latch -16.01 0.3 0.3
    rect poly -0.49 -15.49 0.49 -15.19
    foreach x {-0.49 0.19} {
        rect poly $x -15.71 [expr {$x + 0.3}] -15.19
    }
    contact pc 0 -15.34
    rect m1 -1.51 -15.49 1.51 -15.19
    foreach x {-1.36 1.36} {
        rect m1 [expr {$x - 0.15}] -16.01 [expr {$x + 0.15}] -15.19
    }
    via 1 -1.26 -15.34
    foreach x {-1.02 1.02} {
        rect poly [expr {$x - 0.15}] -16.71 [expr {$x + 0.15}] -16.01
        contact pc $x -16.56
    }
    rect m1 -1.41 -16.71 1.41 -16.41
    rect m1 -0.15 -16.71 0.15 -16.01
    via 1 1.26 -16.56
    foreach x {-0.68 0.68} {
        stack 1 3 $x -15.86
    }
    rect m3 -0.68 -16.01 $vddp_x -15.71
    rect m1 -$half -17.19 $half -16.89
    stack 1 3 $vddp_x -17.04

    # output inverters share their gates across the well edge
    strip pdiff -0.51 -17.82 0.6 0.13 3
    rect m1 -0.15 -17.67 0.15 -17.19
    strip ndiff -0.51 -19.71 1.2 0.13 3
    foreach x {-0.255 0.255} {
        rect poly [expr {$x - 0.065}] -18.51 [expr {$x + 0.065}] -17.82
        contact pc $x -18.12
    }
    rect m1 -1.41 -18.27 -0.105 -17.97
    rect m1 0.105 -18.27 1.41 -17.97
    via 1 -1.26 -18.12
    via 1 1.26 -18.12
    foreach side {-1 1} {
        stack 1 3 [expr {$side * 0.51}] -17.52
        stack 1 3 [expr {$side * 0.51}] -19.11
        rect m3 [expr {$side * 0.51 - 0.15}] -19.11 [expr {$side * 0.51 + 0.15}] -17.52
    }
    rect m1 -0.15 -20.06 0.15 -19.5
    rect m1 -$half -20.06 $half -19.76
    stack 1 3 $vss_x -19.91
    rect m2 -1.41 -20.39 -1.11 -14.38
    rect m2 1.11 -22.1 1.41 -14.38

    # latch pull-downs, common centroid in 1 um fingers: INT, LAT | LATB, INTB, LATB | LAT, INT
    strip ndiff -1.87 -21.69 1.0 0.3 2
    strip ndiff -0.68 -21.69 1.0 0.3 3
    strip ndiff 1.19 -21.69 1.0 0.3 2
    dummies {-1.87 1.87} -21.69 1.0 0.3
    rect poly -0.49 -20.54 0.49 -20.24
    foreach x {-0.49 0.19} {
        rect poly $x -20.62 [expr {$x + 0.3}] -20.24
    }
    contact pc 0 -20.39
    rect m1 -1.41 -20.54 1.34 -20.24
    foreach x {-1.19 1.19} {
        rect m1 [expr {$x - 0.15}] -20.97 [expr {$x + 0.15}] -20.24
    }
    via 1 -1.26 -20.39
    foreach x {-1.53 1.53} {
        rect poly [expr {$x - 0.15}] -22.25 [expr {$x + 0.15}] -21.69
        contact pc $x -22.1
    }
    rect m1 -1.68 -22.25 1.68 -21.95
    foreach x {-0.68 0.68} {
        rect m1 [expr {$x - 0.15}] -22.1 [expr {$x + 0.15}] -20.87
    }
    via 1 1.26 -22.1
    stack 1 4 -1.87 -20.87
    stack 1 4 1.87 -20.87
    rect m4 $int_x -21.02 1.87 -20.72
    via 1 0 -20.87
    rect m2 -0.15 -22.4 0.15 -20.87
    stack 2 4 0 -22.4
    rect m4 0 -22.55 [expr {-$int_x}] -22.25
}

# one row of trim decoding: inverter in the middle, NOR for the INT bank on the left and for the INTB bank
# on the right; outputs leave on metal2 at x = -2.33 and 2.33
proc logic_row {top {nors 1}} {
    set ymid [expr {$top - 1.82}]
    set ymid2 [expr {$top - 2.3}]
    set yp [expr {$top - 1.13}]
    set yn [expr {$top - 2.78}]

    rect nwell -3.81 [expr {$top - 2.1}] 3.81 [expr {$top + 0.24}]
    tap nsc [expr {$top - 0.15}]
    rect m1 -3.7 [expr {$top - 0.3}] 3.7 $top
    strip pdiff -0.455 [expr {$top - 1.13}] 0.45 0.13 2
    strip ndiff -0.455 [expr {$top - 2.93}] 0.3 0.13 2
    rect m1 -0.605 [expr {$top - 0.905}] -0.305 [expr {$top - 0.3}]
    rect m1 -0.605 [expr {$top - 3.27}] -0.305 $yn
    rect poly -0.265 [expr {$top - 2.63}] -0.135 [expr {$top - 1.13}]
    contact pc -0.2 $ymid2
    via 1 0.055 [expr {$top - 0.905}]
    via 1 0.055 $yn
    rect m2 -0.095 $yn 0.205 [expr {$top - 0.905}]

    if {$nors} {
        strip pdiff -3.35 [expr {$top - 1.58}] 0.9 0.13 3 {1}
        strip pdiff 2.33 [expr {$top - 1.58}] 0.9 0.13 3 {1}
        strip ndiff -3.35 [expr {$top - 2.93}] 0.3 0.13 3
        strip ndiff 2.33 [expr {$top - 2.93}] 0.3 0.13 3
        foreach x {-3.35 3.35} {
            rect m1 [expr {$x - 0.15}] $yp [expr {$x + 0.15}] [expr {$top - 0.3}]
        }
        foreach x {-2.84 2.84} {
            rect m1 [expr {$x - 0.15}] [expr {$top - 3.27}] [expr {$x + 0.15}] $yn
        }
        foreach x {-3.095 -2.585 2.585 3.095} {
            rect poly [expr {$x - 0.065}] [expr {$top - 2.63}] [expr {$x + 0.065}] [expr {$top - 1.58}]
        }

        # inverter output to both B inputs; A inputs take the sign
        foreach x {-2.585 2.585} {
            contact pc $x $ymid
        }
        rect m1 -2.735 [expr {$ymid - 0.15}] 2.735 [expr {$ymid + 0.15}]
        via 1 0.055 $ymid
        foreach x {-3.095 3.095} {
            contact pc $x $ymid2
        }

        # outputs
        foreach side {-1 1} {
            set x [expr {$side * 2.33}]
            via 1 $x $yp
            via 1 $x $yn
            via 1 [expr {$side * 3.35}] $yn
            rect m2 [expr {$x - 0.15}] $yn [expr {$x + 0.15}] $yp
            rect m2 $x [expr {$yn - 0.15}] [expr {$side * 3.35}] [expr {$yn + 0.15}]
        }
    }

    # rails
    rect m1 -3.7 [expr {$top - 3.57}] 3.7 [expr {$top - 3.27}]
    tap psc [expr {$top - 3.42}]
    stack 1 3 -3.4 [expr {$top - 3.42}]
    stack 1 3 3.4 [expr {$top - 0.15}]
}

# trim unit: Cb (MID over VSS) at the bottom, Ca (INT over MID) above it, the switch that grounds MID
# below; side 1 draws the INT bank with x as written, side -1 mirrors it for the INTB bank; ca is Ca's side
proc trim_unit {side y0 track cb ca cx left right} {
    set ::mirror $side
    set plate [expr {$y0 + 1.7 + $cb}]
    set cy [expr {$y0 + 1.1 + $cb / 2.0}]
    set pb [expr {$plate + 0.3}]
    set length [expr {max($ca, 1.15)}]
    set grow [expr {$length - 1.15}]
    set a0 [expr {-1.66 - $ca / 2.0}]
    set a1 [expr {-1.66 + $ca / 2.0}]

    # Cb on a VSS plate, whose via4 is kept 0.81 um from the MIM and 0.21 um from the INT line
    rect m5 [X $left] $y0 [X $right] $plate
    rect mimcap [X [expr {$cx - $cb / 2.0}]] [expr {$cy - $cb / 2.0}] [X [expr {$cx + $cb / 2.0}]] [expr {$cy + $cb / 2.0}]
    square mimcc [X $cx] $cy 0.57
    stack 3 5 [X -2.88] [expr {$y0 + 0.15}]
    rect m3 [X -3.4] [expr {$y0 - 0.04}] [X -2.88] [expr {$y0 + 0.34}]

    # Cb's top plate reaches the MID plate through TopVia1, 1.64 um below Ca's top plate
    rect m6 [X [expr {min($cx - 0.82, -2.49)}]] [expr {$cy - 0.82}] [X [expr {max($cx + 0.82, -1.23)}]] [expr {$pb + 1.04}]
    rect m5 [X [expr {$a0 - 0.6}]] $pb [X [expr {$a1 + 0.6}]] [expr {$pb + 3.53 + $length}]
    rect via5 [X -2.17] [expr {$pb + 0.1}] [X -1.55] [expr {$pb + 0.72}]

    # Ca at least 1.15 um long, because 1.14 um square is below MIM.f's 1.30 um2
    rect mimcap [X $a0] [expr {$pb + 2.93}] [X $a1] [expr {$pb + 2.93 + $length}]
    rect mimcc [X $a0] [expr {$pb + 2.93}] [X $a1] [expr {$pb + 2.93 + $length}]

    # INT top plate to its own island, then metal4 to the INT line at the bank's outer edge, clear of MID
    set lift [expr {$pb + $grow}]
    rect m5 [X -2.07] [expr {$lift + 5.15}] [X -1.25] [expr {$lift + 5.97}]
    rect via5 [X -1.97] [expr {$lift + 5.25}] [X -1.35] [expr {$lift + 5.87}]
    rect m6 [X -2.48] [expr {$pb + 2.68}] [X -0.84] [expr {$lift + 6.19}]
    square via4 [X -1.8] [expr {$lift + 5.56}] 0.1
    rect m4 [X -3.59] [expr {$lift + 5.41}] [X -1.65] [expr {$lift + 5.71}]

    # switch: VSS, gate, MID
    strip ndiff [expr {min([X -2.26], [X -1.75])}] [expr {$y0 + 0.5}] 0.3 0.13 2
    rect poly [X -2.07] [expr {$y0 - 0.05}] [X -1.94] [expr {$y0 + 0.5}]
    contact pc [X -2.005] [expr {$y0 + 0.1}]
    rect m1 [X -2.005] [expr {$y0 - 0.05}] $track [expr {$y0 + 0.25}]
    via 1 $track [expr {$y0 + 0.1}]
    stack 1 4 [X -1.75] [expr {$y0 + 0.65}]
    rect m4 [X -1.9] [expr {$y0 + 0.65}] [X -1.6] [expr {$pb + 1.7}]
    square m4 [X -1.75] [expr {$pb + 1.7}] 0.19
    square via4 [X -1.75] [expr {$pb + 1.7}] 0.1
    rect psd [X -3.45] [expr {$y0 + 0.4}] [X -2.7] [expr {$y0 + 0.9}]
    contact psc [X -3.0] [expr {$y0 + 0.65}]
    rect m1 [X -3.55] [expr {$y0 + 0.5}] [X -2.26] [expr {$y0 + 0.8}]
    stack 1 3 [X -3.4] [expr {$y0 + 0.65}]
    set ::mirror 1
    return [expr {$lift + 5.56}]
}

# sign inverter, three decoding rows and the banks below the latch: four rows of INT and INTB units,
# one for bit 0, one for bit 1 and two for bit 2
proc sense_trim {} {
    set rows {-22.7 -26.75 -30.8 -34.85}
    set sign_n -1.7
    set trim3 1.74
    set tracks {{-0.5 0.62} {-1.1 1.18} {-2.33 2.33}}

    logic_row [lindex $rows 0] 0
    set ymid2 [expr {[lindex $rows 0] - 2.3}]
    set yn [expr {[lindex $rows 0] - 2.78}]
    rect m1 -0.35 [expr {$ymid2 - 0.15}] [expr {$trim3 + 0.15}] [expr {$ymid2 + 0.15}]
    via 1 $trim3 $ymid2
    stack 2 3 0.055 $yn
    stack 2 3 $sign_n $yn
    rect m3 $sign_n [expr {$yn - 0.15}] 0.055 [expr {$yn + 0.15}]

    foreach top [lrange $rows 1 end] weight {0 1 2} {
        logic_row $top
        set ymid2 [expr {$top - 2.3}]
        set yn [expr {$top - 2.78}]
        rect m1 -3.245 [expr {$ymid2 - 0.15}] [expr {$sign_n + 0.15}] [expr {$ymid2 + 0.15}]
        via 1 $sign_n $ymid2
        rect m1 [expr {$trim3 - 0.15}] [expr {$ymid2 - 0.15}] 3.245 [expr {$ymid2 + 0.15}]
        via 1 $trim3 $ymid2

        # the two upper rows hand their outputs to inner tracks below the rail, clear of the inverter's via
        set jog [expr {$top - 3.42}]
        if {$weight < 2} {
            foreach side {-1 1} track [lindex $tracks $weight] {
                set x [expr {$side * 2.33}]
                rect m2 [expr {$x - 0.15}] $jog [expr {$x + 0.15}] $yn
                stack 2 3 $x $jog
                stack 2 3 $track $jog
                rect m3 $x [expr {$jog - 0.15}] $track [expr {$jog + 0.15}]
            }
        }
    }
    set last [expr {[lindex $rows end] - 2.3}]
    rect m2 [expr {$sign_n - 0.15}] $last [expr {$sign_n + 0.15}] [expr {[lindex $rows 0] - 2.78}]
    rect m2 [expr {$trim3 - 0.15}] $last [expr {$trim3 + 0.15}] [expr {[lindex $rows 0] - 2.3}]

    # banks, a row of INT and INTB units for each weight, each row starting below the one above it by
    # TopMetal1's 1.64 um; weight 2 is two rows of the weight 1 unit, so its switches share EN2 and ENB2
    set top -38.7
    set ends {}
    set islands {}
    foreach weight {0 1 2 2} cb {2.4 1.7 1.7 1.7} ca {1.14 1.28 1.28 1.28} {
        set y0 [expr {$top - 7.04 - max($ca, 1.15) - $cb}]
        foreach side {1 -1} {
            set island [trim_unit $side $y0 [lindex $tracks $weight [expr {$side < 0}]] $cb $ca -1.86 -3.7 0]
        }
        lappend islands $island
        dict set ends $weight [expr {$y0 + 0.1}]
        set top [expr {min($y0 + 0.28 + $cb / 2.0 - 1.64, $y0 - 0.02)}]
    }
    foreach weight {0 1 2} start [lrange $rows 1 end] {
        foreach track [lindex $tracks $weight] {
            rect m2 [expr {$track - 0.15}] [dict get $ends $weight] [expr {$track + 0.15}] \
                [expr {$start - ($weight < 2 ? 3.42 : 2.78)}]
        }
    }

    # INT and INTB lines down to the first row, then at the outer edge of the banks, past every unit to the
    # bottom of the last, so each MID plate sees the same length of line beside it
    set bottom [dict get $ends 2]
    foreach side {-1 1} {
        set x [expr {$side * 2.7}]
        set edge [expr {$side * 3.44}]
        rect m4 [expr {$x - 0.15}] [expr {[lindex $islands 0] - 0.15}] [expr {$x + 0.15}] -4.91
        rect m4 [expr {$edge - 0.15}] $bottom [expr {$edge + 0.15}] [expr {[lindex $islands 0] + 0.15}]
    }

    # supply straps through the decoding rows and banks
    rect m3 -3.59 [expr {$bottom + 0.05}] -3.21 -19.91
    rect m3 3.21 -35.0 3.59 -17.04
    stack 1 3 3.4 -38.27
    rect m3 3.21 [expr {$bottom + 0.05}] 3.59 -38.27

    pin SAE m1 -3.7 -9.95 -3.4 -9.65
    pin BL m2 -3.53 -0.45 -3.23 -0.15
    pin BLB m2 3.23 -0.45 3.53 -0.15
    pin TRIM3 m1 0.3 [expr {[lindex $rows 0] - 2.45}] 0.6 [expr {[lindex $rows 0] - 2.15}]
    foreach top [lrange $rows 1 end] weight {0 1 2} {
        pin TRIM$weight m1 -0.35 [expr {$top - 2.45}] -0.05 [expr {$top - 2.15}]
    }
    pin OUT m3 -0.66 -18.5 -0.36 -18.2
    pin OUTB m3 0.36 -18.5 0.66 -18.2
    pin VDDP m3 3.21 -10.0 3.59 -9.7
    pin VSS m3 -3.59 -10.0 -3.21 -9.7
}

proc column {} {
    global half pitch vdd_strap vddp_strap
    bitcell
    precharge
    write_driver
    begin cadet_sense_amp
    sense_core
    sense_trim

    begin cadet_column
    for {set row 0} {$row < 8} {incr row} {
        place cadet_bitcell xcell$row 0 [expr {$row * $pitch}]
    }
    set top [expr {8 * $pitch - 0.62}]
    place cadet_precharge xprecharge 0 $top
    place cadet_write_driver xwrite 0 -0.62
    set sense -5.22
    place cadet_sense_amp xsense 0 $sense

    for {set row 0} {$row < 8} {incr row} {
        set y [expr {$row * $pitch}]
        pin WL$row m1 -$half [expr {$y - 0.5}] [expr {-$half + 0.3}] [expr {$y - 0.2}]
    }
    pin PRE_N m1 -$half [expr {$top + 1.0}] [expr {-$half + 0.3}] [expr {$top + 1.3}]
    pin WEN m1 -$half -1.22 [expr {-$half + 0.3}] -0.92
    pin D m4 0.065 -3.21 0.445 -2.83
    pin VDD m3 [expr {$vdd_strap - 0.15}] 1.0 [expr {$vdd_strap + 0.15}] 1.3
    pin VDDP m3 [expr {$vddp_strap - 0.15}] 1.0 [expr {$vddp_strap + 0.15}] 1.3
    pin VSS m2 -0.15 1.0 0.15 1.3
    pin SAE m1 -$half [expr {$sense - 9.95}] [expr {-$half + 0.3}] [expr {$sense - 9.65}]
    pin TRIM3 m1 0.3 [expr {$sense - 25.15}] 0.6 [expr {$sense - 24.85}]
    foreach top {-26.75 -30.8 -34.85} weight {0 1 2} {
        pin TRIM$weight m1 -0.35 [expr {$sense + $top - 2.45}] -0.05 [expr {$sense + $top - 2.15}]
    }
    pin OUT m3 -0.66 [expr {$sense - 18.5}] -0.36 [expr {$sense - 18.2}]
    pin OUTB m3 0.36 [expr {$sense - 18.5}] 0.66 [expr {$sense - 18.2}]
    foreach cell {cadet_bitcell cadet_precharge cadet_write_driver cadet_sense_amp cadet_column} {
        load $cell
        gds write $cell.gds
    }
}

if {[catch column message]} {
    puts stderr "cadet_column.tcl: $message"
    exit 1
}
quit -noprompt
