# shift_block timing at four corners
# Run from the project's root after the flow: sta -no_init -exit block/timing.tcl

set out build/block
if {[info exists ::env(BLOCK_OUT)] && $::env(BLOCK_OUT) ne ""} {
    set out $::env(BLOCK_OUT)
}
set lib_dir lib
if {[info exists ::env(LIB_DIR)] && $::env(LIB_DIR) ne ""} {
    set lib_dir $::env(LIB_DIR)
}
set report $out/block_timing.txt

set corners {typ_1p20V_27C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C}
set setup_corners {typ_1p20V_27C slow_1p08V_125C slow_1p08V_m40C}
set hold_corners {fast_1p32V_m40C}

# The corner with the least slack, the first of equal ones
proc limiting_corner {slacks} {
    set limit ""
    foreach {corner slack} $slacks {
        if {$limit eq "" || $slack < $least} {
            set limit $corner
            set least $slack
        }
    }
    return $limit
}

proc read_corner {corner path} {
    if {![file isfile $path]} {
        error "timing: the Liberty file of corner $corner is missing: $path"
    }
    # OpenSTA crashes on a file whose top group is not a library, so look before it reads
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp {^\s*library\s*\(\s*"?([^\s"()]+)"?\s*\)\s*\{} $text -> library]} {
        error "timing: the Liberty file of corner $corner is not a library: $path"
    }
    if {[catch {read_liberty -corner $corner $path} message]} {
        error "timing: cannot read the Liberty file of corner $corner, $path: $message"
    }
    return $library
}

proc class_slack {delay corner pins} {
    set through {}
    if {[llength $pins] > 0} {
        set through [list -through $pins]
    }
    set ends [find_timing_paths {*}$through -corner $corner -path_delay $delay]
    if {[llength $ends] == 0} {
        error "timing: no $delay path at corner $corner"
    }
    return [get_property [lindex $ends 0] slack]
}

# Late derate of each shifter instance at one corner, from the Monte Carlo study; other cells keep none
proc apply_derates {corner} {
    global shifter_derate
    set applied {}
    foreach cell [get_cells *] {
        set master [get_property $cell ref_name]
        set derate 1.0
        if {[info exists shifter_derate($corner,$master)]} {
            set derate $shifter_derate($corner,$master)
            lappend applied "$master $derate"
        }
        set_timing_derate -late -cell_delay $derate $cell
    }
    return [lsort -unique $applied]
}

proc outputs_of {masters} {
    set pins {}
    foreach cell [get_cells *] {
        if {[lsearch -exact $masters [get_property $cell ref_name]] >= 0} {
            lappend pins [get_pins [get_full_name $cell]/Y]
        }
    }
    return $pins
}

# Read the shifters' derates, which make montecarlo writes
set derates_file block/derates.tcl
if {[info exists ::env(DERATES)] && $::env(DERATES) ne ""} {
    set derates_file $::env(DERATES)
}
if {![file isfile $derates_file]} {
    error "timing: the derates file is missing: $derates_file"
}
source $derates_file

# Read the four corners
define_corners {*}$corners
foreach corner $corners {
    set liberty($corner) $lib_dir/gatespacing_$corner.lib
    set library($corner) [read_corner $corner $liberty($corner)]
}

# Read the routed netlist and check every corner's library against it
read_verilog $out/shift_block.v
set unlinked [catch {link_design shift_block} message]
set masters {}
foreach cell [get_cells *] {
    lappend masters [get_property $cell ref_name]
}
foreach corner $corners {
    foreach master [lsort -unique $masters] {
        if {[llength [get_lib_cells -quiet $library($corner)/$master]] == 0} {
            error "timing: the Liberty file of corner $corner has no cell $master: $liberty($corner)"
        }
    }
}
if {$unlinked} {
    error "timing: $message"
}

# Read the budget and the parasitics
read_sdc block/shift_block.sdc
read_spef $out/shift_block.spef

# Stop if a signal net has no parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set bare {}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {[string match " *" $line] && [lsearch -exact {VDD VDDL VSS} $name] < 0} {
        lappend bare $name
    }
}
if {[llength $bare] > 0} {
    error "timing: drivers without parasitics: [join $bare {, }]"
}

# Worst slack of each class of path
set classes [list \
    "rsc shifters" setup [outputs_of {ls_rsc_x1 ls_rsc_x4}] \
    "bm shifter" setup [outputs_of {ls_bm_x1}] \
    "all paths" hold {}]
set rows {}
foreach {class check pins} $classes {
    set slacks {}
    if {$check eq "setup"} {
        foreach corner $setup_corners {
            apply_derates $corner
            lappend slacks $corner [class_slack max $corner $pins]
        }
    } else {
        foreach corner $hold_corners {
            apply_derates $corner
            lappend slacks $corner [class_slack min $corner $pins]
        }
    }
    lappend rows $class $check $slacks
}

# Header
set file [open $report w]
puts $file "Generated by make block (sta -no_init -exit block/timing.tcl); do not edit"
puts $file ""
puts $file "Netlist and parasitics: $out/shift_block.v and $out/shift_block.spef, written by block/flow.tcl"
puts $file "Parasitics: estimated on the global route with the tech LEF's layer RC, the same at every corner"
puts $file "Budget: block/shift_block.sdc"
puts $file "Derates: $derates_file, late cell derates of the shifters at the typical and slow -40 C corners"
foreach corner $corners {
    puts $file "Liberty of $corner: $liberty($corner)"
}
puts $file "Parasitics of every signal net were read; the supplies have none:"
puts $file [string trimright $annotation]

# Table of the limiting corners
puts $file ""
puts $file "Limiting corner of each class of path (worst slack in ns)"
set columns [format "%-14s %-6s" class check]
foreach corner $corners {
    append columns [format " %16s" $corner]
}
puts $file "$columns  limiting corner"
foreach {class check slacks} $rows {
    set line [format "%-14s %-6s" $class $check]
    foreach corner $corners {
        set slack -
        if {[dict exists $slacks $corner]} {
            set slack [format %.4f [dict get $slacks $corner]]
        }
        append line [format " %16s" $slack]
    }
    puts $file "$line  [limiting_corner $slacks]"
}
close $file

# Worst path of each corner
foreach corner $corners {
    set check setup
    set delay max
    if {[lsearch -exact $hold_corners $corner] >= 0} {
        set check hold
        set delay min
    }
    set applied [apply_derates $corner]
    set file [open $report a]
    puts $file ""
    puts $file "Corner $corner, $check"
    if {[llength $applied] > 0} {
        puts $file "Late cell derates of the shifters: [join $applied {, }]"
    } else {
        puts $file "Late cell derates of the shifters: none at this corner"
    }
    close $file
    report_checks -corner $corner -path_delay $delay -fields {slew cap input_pins} -digits 4 >> $report
}
puts "timing: wrote $report"
