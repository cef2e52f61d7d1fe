read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# standby: inputs quiet, rst_n high, clk running from its definition
if {$::env(POWER_MODE) eq "standby"} {
    set_power_activity -input_ports [get_ports {en fast strobe win[*]}] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

    # Every flop is behind the clock gate, so no register clock pin may toggle, while the gate's own
    # clock pin must, or the activity did not propagate at all.
    set toggling 0
    foreach pin [all_registers -clock_pins] {
        if {[lindex [get_property $pin activity] 0] > 0.0} {
            puts "toggling in standby: [get_full_name $pin]"
            incr toggling
        }
    }
    set gates [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
    if {[llength $gates] != 1} {
        puts "expected one clock gate, found [llength $gates]"
        exit 1
    }
    set gate_clock [get_pins "[get_full_name $gates]/CLK"]
    set gate_density [lindex [get_property $gate_clock activity] 0]
    puts "toggling_clock_pins = $toggling"
    puts "gate_clock_density = $gate_density"
    if {$toggling > 0 || !($gate_density > 0.0)} {
        puts "standby activity is wrong"
        exit 1
    }
}

report_power -digits 6 > $::env(POWER_REPORT)
report_power -instances [get_cells *] -digits 6 >> $::env(POWER_REPORT)

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "total_power_w = $total"
