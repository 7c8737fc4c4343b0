# Simulator pool benchmark

`make bench JOBS=2` runs `ucslew -j 2 bench`, which prepares the capacitance decks of the whole catalogue (three flavours, tt) and runs every point twice: once through the simulator pool with the cache off, and once as one `ngspice -b` process per point, two at a time. Both runs use the same expanded decks, and the values agree to the figure in the last line of the table.

The figures below are from one run of that command on this machine (8 cores, nothing else running), for the commit that added this file.

| run | seconds | ms per point | CPU ms per point | points/s | peak memory (MiB) |
|---|---|---|---|---|---|
| pool | 29.994 | 119.0 | 214.3 | 8.40 | 9.2 per worker (growth of VmHWM over 2 workers) |
| batch | 30.197 | 119.8 | 233.2 | 8.35 | 18.2 (largest that one ngspice process reported) |

252 points; pool/batch speed 1.01; largest relative difference of a value 3.55e-7. A run of `ucslew -j 1 bench --flavours R` (84 points) gave 1.27.

The issue asks for the pool to be at least 10 times faster. It is not, and `signoff/pending` lists the miss. Each point is a 400 ps transient of an extracted cell with about 1 600 accepted time points, which costs about 200 ms of CPU in either form. Starting ngspice, loading the OSDI model and parsing the model card and netlist cost about 20 ms per point, and that is all that the pool can save on these decks.

The pool's memory is the growth of the process's peak resident size over the run (the peak is reset through `/proc/self/clear_refs` first), divided by the workers. A batch process's memory is the peak that ngspice prints for itself at the end of the run. The child's own `ru_maxrss` is not used, because Linux carries the parent's high-water mark across the spawn. Both stay far under the 300 MB per worker that the issue allows.
