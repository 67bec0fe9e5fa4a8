# Reads each Liberty file of $pohit_liberty_files into OpenSTA and prints, for each, the
# library it loaded and that library's cells, as lines pohit/checks/opensta.py parses:
#   @@READ <file index> <read_liberty result>
#   @@LIB <file index> <library name> <cell count>
#   @@CELL <file index> <library name> <cell name>
#   @@DONE <number of libraries loaded>
# OpenSTA prints its warnings and errors on stdout and may still exit 0; the Python side fails on
# any line that is not one of the above.

proc pohit_lib_names {} {
  set names {}
  foreach lib [get_libs -quiet *] {
    lappend names [get_name $lib]
  }
  return $names
}

set pohit_loaded 0
set pohit_index 0
foreach pohit_file $pohit_liberty_files {
  set pohit_before [pohit_lib_names]
  set pohit_result [read_liberty $pohit_file]
  puts "@@READ $pohit_index $pohit_result"
  foreach pohit_name [pohit_lib_names] {
    if {[lsearch -exact $pohit_before $pohit_name] >= 0} {
      continue
    }
    set pohit_cells [get_lib_cells -quiet $pohit_name/*]
    puts "@@LIB $pohit_index $pohit_name [llength $pohit_cells]"
    foreach pohit_cell $pohit_cells {
      puts "@@CELL $pohit_index $pohit_name [get_name $pohit_cell]"
    }
    incr pohit_loaded
  }
  incr pohit_index
}
puts "@@DONE $pohit_loaded"
