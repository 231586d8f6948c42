# clock_tree_synthesis cannot rewire the clock pin of a dont_touch instance (ODB-0370), so the clock
# sinks and their nets are released for that one command and marked again as soon as it returns.
# The repair of timing that follows it in the flow sees them marked.
rename clock_tree_synthesis flow_clock_tree_synthesis

proc clock_tree_synthesis { args } {
  set block [ord::get_db_block]
  set pins [all_registers -clock_pins]
  set instances {}
  foreach cell [get_cells -of_objects $pins] {
    lappend instances [get_full_name $cell]
  }
  set nets {}
  foreach net [get_nets -of_objects $pins] {
    lappend nets [get_full_name $net]
  }
  set nets [lsort -unique $nets]
  puts "clock sinks released for clock_tree_synthesis: [join $instances { }] on [join $nets { }]"
  foreach name $instances {
    [$block findInst $name] setDoNotTouch 0
  }
  foreach name $nets {
    [$block findNet $name] setDoNotTouch 0
  }

  set result [catch { flow_clock_tree_synthesis {*}$args } message]

  foreach name $instances {
    [$block findInst $name] setDoNotTouch 1
  }
  foreach name $nets {
    set net [$block findNet $name]
    if { $net != "NULL" } {
      $net setDoNotTouch 1
    }
  }
  puts "clock sinks marked dont_touch again"
  if { $result != 0 } {
    error $message
  }
}
