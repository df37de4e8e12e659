# SPICE card writer shared by cells/levels.tcl and benches/whole.tcl:
# continued lines keep every card under 100 characters.
proc card {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 95} {
            lappend lines $line
            set line "+"
        }
        append line [expr {$line eq "" ? "" : " "}] $word
    }
    lappend lines $line
    return [join $lines \n]
}
