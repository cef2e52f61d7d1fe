read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# standby: inputs quiet, rst_n high, clk running from its definition
if {$::env(POWER_MODE) eq "standby"} {
    set_power_activity -input_ports [get_ports {en fast strobe win[*]}] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

    # This OpenSTA propagates the latch's constant low through the gate's AND, so the gated tree is
    # already quiet. The check below fails the run if a later version counts it as a clock again.
    set free {en_meta* en_sync* sleep* boost* gate.*}
    set toggling 0
    set stray 0
    foreach pin [all_registers -clock_pins] {
        set density [lindex [get_property $pin activity] 0]
        if {$density > 0.0} {
            incr toggling
            set cell [get_full_name [get_cells -of_objects $pin]]
            set known 0
            foreach pattern $free {
                if {[string match $pattern $cell]} {
                    set known 1
                }
            }
            if {!$known} {
                puts "toggling in standby: [get_full_name $pin]"
                incr stray
            }
        }
    }
    puts "toggling_clock_pins = $toggling"
    if {$stray > 0 || $toggling == 0} {
        puts "standby activity is wrong"
        exit 1
    }
}

report_power -digits 6 > $::env(POWER_REPORT)
report_power -instances [get_cells *] -digits 6 >> $::env(POWER_REPORT)

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "total_power_w = $total"
