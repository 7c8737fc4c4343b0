# PMOS threshold sensitivity

`ucslew sense` shows how each arc's rise and fall slew move when the PMOS threshold rises by 0.01 V, the step of the ageing-sensor paper (On-Chip Aging Sensor Circuits for Reliable Nanometer MOSFET Digital Circuits, Section IV). According to On-chip Negative Bias Temperature Instability Sensor using Slew Rate Monitoring Circuitry, rise slew belongs to the PMOS network and fall slew to the NMOS network. The check holds each arc to that rule.

## Design

For each flavour and corner, the command:

1. Copies the corner's model card to build/sense/<flavour>_<corner>/card/ and raises `dvtshift` by 0.01 V in every `pmos_*` model. A guard compares the copy with the card. It fails the run unless:
   - every model of the targeted polarity has exactly one `dvtshift`, raised by 0.01 V;
   - no other model changed;
   - no other text changed.
2. Lists every arc: each input pin in each side state that switches the output. The catalogue has 34 arcs per flavour.
3. Classes each arc from the kit netlist (src/kit/stages.rs). Each net is evaluated at switch level with the pin low and then high. An arc is single-stage when every transistor of the output's channel-connected stage whose gate changes is gated by the pin. It is multi-stage when one is gated by an internal net.
4. Writes a one-instance netlist for each arc, with the side inputs tied, and an SDC file for each load. The input slew is 20 ps and the load is taken from the kit's load grid for that arc.
5. Runs each netlist at transistor level with the nominal card and the shifted card, like `ucslew spice` does. The runs use the simulator pool and the ordinary time-step rule, which gives 0.5 ps at a 20 ps input.

| load | where on the kit's grid | judged |
|---|---|---|
| reference | middle value (2.88 fF for most cells, 5.76 fF for INVx1, 46.08 fF for BUFx8) | yes |
| heaviest | last value | yes |
| lightest | first value | no: here the output follows the input ramp, and probes gave fall-to-rise ratios of 15 to 21 % on clean single-stage cells |

## Running it

```sh
ucslew sense                             # every arc, flavour and load (the full sample)
ucslew sense --sample ci                 # the check's fixed sample
ucslew check sensitivity                 # the fixed sample, judged; part of check all
ucslew sense --flavours R --cells NAND3xp33
```

The fixed sample covers every R arc at the reference point and at the heaviest load, and every L and SL arc at the reference point: 136 points and 272 runs. `make samples` runs the full sample, 306 points and 612 runs. It writes the short report to doc/sensitivity_tt.md, which you commit.

## Rule

The rule uses the slews at the kit's slew thresholds, and judges each point at the reference and heaviest loads:

| figure | bound |
|---|---|
| rise-slew change | at least 0.5 % of the nominal rise slew |
| fall-slew change | at most 10 % of the rise-slew change (both as magnitudes) |

An arc that misses at either judged load fails the check, unless `signoff/pending` lists it under the key `sensitivity:<flavour>:<cell>:<pin>:<side state>`, for example `sensitivity:SL:OAI21xp5:B:A1=1,A2=0`. A row whose arc ran and passed at every judged load fails the check, so remove that row.

## Results

| output | contents |
|---|---|
| printed table and build/reports/check_sensitivity.txt | per point: nominal rise and fall slew, their changes in ps and percent, the ratio, the class and the verdict |
| build/reports/sense_<flavour>_<corner>.csv | per point, three rows (nominal card, shifted card, change) of rise and fall delay and slew, at the kit's thresholds, at 20/80 and at 10/90, with the deck hash of each run |
| build/reports/sensitivity_<corner>.md | the short table, per flavour |
| build/sense/<flavour>_<corner>/ | the shifted card, each arc's netlist, SDC files and decks |

A run that fails, a crossing that never comes or a net that does not settle fails the command, and the error names every failed run and its deck. No figure is defaulted.
