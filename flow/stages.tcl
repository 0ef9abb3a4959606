# Worst setup slack of each stage of the loop pipeline, and of the band check, at one corner: the endpoints
# are the registers that each stage writes. The reset synchronisers drive hundreds of loads unbuffered
# before placement, which the flow buffers, so paths are timed from every other register and every input.
# scripts/early_timing.sh runs it on the synthesised netlist with LIB, NETLIST, SDC and OUT in the
# environment. A stage whose registers are not found fails the run.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pll_top
read_sdc $::env(SDC)

set sources [all_inputs]
foreach cell [all_registers -cells] {
  if {![string match "*_sync*" [get_full_name $cell]]} { lappend sources $cell }
}

set out [open $::env(OUT) w]
foreach {name pattern} {
  stage1_edge_search   {core.s1_* core.fraction.table_* core.fraction.inverse_* core.fraction.entry_base* core.reference* core.fcw_edge*}
  stage2_fraction      {core.fraction.eps* core.fraction.every_edge* core.s2_*}
  stage3_detector      {core.phase_error* core.detector.* core.s3_*}
  stage4_code          {core.modulator.* core.fine_code*}
  integrator           {core.filter.* core.r_now* core.r_before*}
  code_base            {core.base* core.gi* core.p1_* core.p2_* core.k_* core.spread_knot* core.profile* core.scale*}
  normaliser           {core.normalizer.*}
  band_check           {check_multiplier.* check_* predicted_code* band_needed* control.*}
  gain_calibration     {calibrator.*}
  band_search          {searcher.*}
  lock_detector        {detector.*}
  any_register         {*}
} {
  set pins {}
  foreach p $pattern {
    foreach cell [get_cells -quiet $p] {
      foreach pin [get_pins -quiet -of_objects $cell -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] eq "D"} { lappend pins $pin }
      }
    }
  }
  if {[llength $pins] == 0} {
    puts stderr "stages.tcl: no registers for $name ($pattern)"
    exit 1
  }
  # the worst path into each endpoint, of every clock group, and the worst of those
  set worst ""
  foreach path [find_timing_paths -path_delay max -from $sources -to $pins -group_path_count 100000 \
                  -endpoint_path_count 1 -sort_by_slack] {
    if {$worst eq "" || [$path slack] < [$worst slack]} { set worst $path }
  }
  if {$worst eq ""} {
    puts stderr "stages.tcl: no timed path into $name"
    exit 1
  }
  puts $out [format "%-18s %9.3f ns  %s" $name [expr {[$worst slack] * 1e9}] [get_full_name [$worst pin]]]
}
close $out
