# drawing helpers for the column script, every length in um

proc rect {type x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    box values ${left}um [expr {min($y0, $y1)}]um ${right}um [expr {max($y0, $y1)}]um
    paint $type
}

proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact cut with a 0.3 um metal1 pad; diffusion contacts also get a 0.3 um pad of their diffusion
proc contact {type x y} {
    array set diffusion {ndc ndiff pdc pdiff psc psd nsc nsd pc poly}
    square $diffusion($type) $x $y 0.15
    square m1 $x $y 0.15
    square $type $x $y 0.08
}

# via from metal(n) to metal(n+1); pads of 0.38 um keep metal2 to metal4 above their minimum area
proc via {n x y} {
    set lower [expr {$n == 1 ? 0.15 : 0.19}]
    square m$n $x $y $lower
    square m[expr {$n + 1}] $x $y 0.19
    square via$n $x $y 0.1
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

proc pin {name type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $type
    port make
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc begin {cell} {
    load $cell -silent
    box values 0 0 0 0
}

# well or substrate tie, 2 um long with five contacts
proc tap {type y {x 0}} {
    array set diffusion {nsc nsd psc psd}
    rect $diffusion($type) [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    foreach dx {-0.68 -0.34 0 0.34 0.68} {
        contact $type [expr {$x + $dx}] $y
    }
}

# column of 0.16 um contacts at 0.34 um pitch across a diffusion of width w, with its metal1
proc contacts {type x y w} {
    set count [expr {max(1, int(($w + 0.04) / 0.34 + 1e-6))}]
    set first [expr {$y + ($w - ($count * 0.34 - 0.18)) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$first + $index * 0.34}]
        rect $type [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] [expr {$bottom + 0.16}]
    }
    rect m1 [expr {$x - 0.15}] [expr {min($first - 0.05, $y + $w / 2.0 - 0.15)}] \
        [expr {$x + 0.15}] [expr {max($bottom + 0.21, $y + $w / 2.0 + 0.15)}]
}

# horizontal strip of devices of one length sharing diffusion, with a contact column at every node
# but the bare ones; returns the node centres
proc strip {diffusion x y w length nodes {bare {}}} {
    set type [dict get {ndiff ndc pdiff pdc} $diffusion]
    set pitch [expr {$length + 0.38}]
    set centres {}
    for {set index 0} {$index < $nodes} {incr index} {
        lappend centres [expr {$x + $index * $pitch}]
    }
    set last [lindex $centres end]
    rect $diffusion [expr {$x - 0.15}] $y [expr {$last + 0.15}] [expr {$y + $w}]
    for {set index 0} {$index < $nodes} {incr index} {
        if {$index ni $bare} {
            contacts $type [lindex $centres $index] $y $w
        }
    }
    foreach centre [lrange $centres 0 end-1] {
        rect poly [expr {$centre + 0.19}] [expr {$y - 0.18}] [expr {$centre + 0.19 + $length}] [expr {$y + $w + 0.18}]
    }
    return $centres
}

# floating poly beside both ends of a strip, so the outer gates see the same poly neighbours as the inner ones
proc dummies {centres y w length} {
    set left [expr {[lindex $centres 0] - 0.22 - $length}]
    set right [expr {[lindex $centres end] + 0.22}]
    foreach x [list $left $right] {
        rect poly $x [expr {$y - 0.18}] [expr {$x + $length}] [expr {$y + $w + 0.18}]
    }
}

# x of a shape in the INT bank, mirrored for the INTB bank when ::mirror is -1
set mirror 1
proc X {x} {
    expr {$::mirror * $x}
}
