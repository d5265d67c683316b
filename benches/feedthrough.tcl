# feedthrough post script
source [file join [file dirname [info script]] common.tcl]

foreach {mode name} {1 scan 0 lp} {
    set ratio [held_to_tracked_db feedthrough_$mode.txt "feedthrough, $name mode"]
    meas::report feedthrough_db $ratio
    meas::report feedthrough_${name}_db $ratio
}
