# Kit device cells for the stage 1 layout

# Read the list written by stage1.py: one line "name kind w l" for each device size, then any
# generator parameters that override the defaults below
set folder $env(DEVICE_DIR)
set list_file [open $folder/devices.txt]
set lines [split [read $list_file] "\n"]
close $list_file

# Draw each device with its gate contact below the channel and no guard ring
foreach line $lines {
    if {[llength $line] < 4} continue
    lassign $line name kind w l
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    if {$kind ne "cap_mim_m3_1"} {
        dict set params guard 0
        dict set params topc 0
    }
    foreach {key value} [lrange $line 4 end] {
        dict set params $key $value
    }
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $params
    save $name
    gds write $name.gds
    puts "devices: $name"
}
quit -noprompt
