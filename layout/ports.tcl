# A level's or block's port order, from its schematic's .subckt line
proc subckt_ports {path block} {
    set file [open $path]
    regsub -all {\n\+} [read $file] " " text
    close $file
    if {![regexp -line "^\\.subckt $block (.*)$" $text -> ports]} {
        error "no .subckt $block in $path"
    }
    return [string trim $ports]
}
