# Generated netlist for the opensta check

`layered2000.v` and `layered2000.sdc` are written by the calculator benchmark's generator, not by hand:

```
python3 scripts/bench_sta.py --generate-only --seed 1 --instances 2000 --width 40 --inputs 32 --outputs 40
```

The command writes build/bench/bench.v and bench.sdc; the files here are those two with the first comment line changed to name the command. The netlist has 2000 instances of the eight catalogue cells (R names) in 50 layers, with some inputs tied to 1'b0 or 1'b1.

Unlike the hand-written chains, it holds the cases that told OpenSTA 3.1.0's rules apart when the calculator was first run against it (6752 pins, 2834 figures more than 0.01 % off before the rules below were followed):

| pin in the netlist | what OpenSTA does |
|---|---|
| g15_30 (OAI21xp5, A2 tied high) | no arrival through A1, which the constant leaves with no say in Y |
| g46_29 (NAND2xp33, A held high by g45_24) | A's arcs still set Y's slew, from the slew that g45_24 passes on |
| g6_36 (XNOR2xp5, B tied low) | B's arcs set no slew: a tied pin has no driver |
