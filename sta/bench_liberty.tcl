# Calculator benchmark, OpenSTA reading the Liberty files

# Run from the project root after scripts/bench_sta.py has written
# build/bench/libraries.txt (one Liberty path a line). The script times this
# file alone for the share of reading Liberty, and sta/bench.tcl sources it.
set list_file [open build/bench/libraries.txt]
set libraries [split [string trim [read $list_file]] "\n"]
close $list_file
if {[llength $libraries] == 0} {
    puts "Error: build/bench/libraries.txt names no Liberty file"
    exit 1
}
foreach library $libraries {
    read_liberty $library
}
