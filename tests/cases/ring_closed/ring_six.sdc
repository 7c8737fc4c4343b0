# ring_six: the watch point y adds no load

set_load 0 [all_outputs]
