# novagm

novagm is a fully differential third-order Butterworth gm-C anti-aliasing
filter for the analog front end of a wearable ECG and heart-sound patch. It
is built on IHP SG13G2 with sg13_hv MOS, runs from 3.0 to 3.6 V over -20 to
85 C, and has its 10.0 kHz corner set in production by a 5-bit trim code. A
power-down pin turns it off between acquisition bursts.

Ten identical triode transconductors and three floating MIM capacitors form a
doubly terminated LC ladder. Gm is tuned by the current ratio x = ID0/ID2sat
of the triode transconductor in "Optimisation Method for Continuous CMOS
Filters" (B. Stefanelli, section 3.2), which the trim DAC sets.

```
              +-------------------------- ladder ---------------------------+
 inp, inn --->| Gin x2 --> node 1 (2 Cu) <-- G12 / G21 --> node 2 (2 Cu)     |
              |            GRs x2               G23 / G32 --> node 3 (Cu) ---|---> outp, outn
              |                                               GRL           |
              +---------------^---------------------------------------------+
                              | vcm vd2 vtn vbp vbpc vbf, shared by ten gm_cell
 iref -------> bias_core <--- vd2 --- trim_dac <--- trim4..trim0
 en ---------> bias_core, trim_dac, ladder          vcm ---> pin vcm
```

This is a first cut on transistors. Every block is a schematic, simulated
with estimated wire loads. Nothing is drawn yet, and several rows of the
specification are still open (see the pending list below).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog rail and ground |
| inp, inn | input | differential input, 1 Vpp full scale, common mode at vcm (about -28 to +60 mV at tt for 0.5 dB) |
| outp, outn | output | differential output, 2 pF per side within 10 %, the same in trim and in use |
| vcm | output | common-mode reference for the driving stage, up to 20 pF and no DC load |
| iref | input | 2 uA reference current into the pin |
| en | input | 1 runs, 0 powers down |
| trim4..trim0 | input | fc code, trim4 the MSB, fc rises with the code |

## Results

The figures below come from the schematic netlists (no layout), from one
`signoff run signoff/novagm.toml` of this version. The tt column is the
typical corner (3.3 V, 27 C). The last column is the worst of the five
corners where the row is judged there.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| fc after trim (code) | 9.7 to 10.3 kHz | 9.87 kHz (15) | 10.21 kHz at ss_hot (25) |
| fc at code 0 | 8.0 kHz or less | 5.25 kHz | 7.20 kHz at ff_cold |
| fc at code 31 | 12.5 kHz or more | 18.41 kHz | 13.00 kHz at ss_hot |
| Smallest step of fc between codes | above 0 % | 3.73 % | 3.66 % at ff_hot |
| Passband gain at 1 kHz | within 0.5 dB | 0.19 dB | 0.47 dB at ff_hot |
| HD3, 1 Vpp at 2 kHz | -40 dBc or less | -46.0 dBc | -39.9 dBc at ff_cold, missed |
| Input noise, 100 Hz to 10 kHz | 120 uV or less | 179 uV, missed | 206 uV at ff_cold |
| Wake-up | 20 us or less | 15.2 us | 16.8 us at ss_cold |
| CMFB phase margin | 55 degrees or more | 64.7 degrees | 59.4 degrees at ff_hot |
| Booster phase margin | 55 degrees or more | 80.5 degrees | 78.4 degrees at ff_cold |
| Supply current (code 31) | 100 uA or less | 61.5 uA | judged at tt only |
| Power-down current | 200 nA or less at ff_hot | | 0.78 nA at ff_hot |
| 50 kHz below 1 kHz, from power-down | 30 dB or more | 42.4 dB | |

Under mismatch (fixed seeds, tt): fc after trim stays within 9.79 to
10.15 kHz over 10 samples, the smallest code step within 2.85 % or more over
20, and HD3 at -44.5 dBc or better over 5. The passband gain reaches 0.74 dB
in 1 of 20 samples, which misses the limit. The untrimmed input offset spans
-41 to +34 mV over 20 samples, and fc drifts by 17.9 % from -20 to 85 C with
the code trimmed at 27 C. Neither has a limit.

The rows that are not met, and the parts that are not built yet (the model,
the layout of gm_cell and the datasheet), stand in `signoff/pending`, which
CI prints.

## Passband gain

The finite DC gain of the transconductors loads each node with N/(Adc Gm),
where N is the number of unit outputs on the node (5, 3 and 2). For this
ladder that gives H(0) = 1/(1 + 3.75/Adc). With the Adc of one gm_cell fed by
bias_core at tt (`signoff sim signoff/novagm.toml gm --corner tt`, schematic),
the predicted loss is 0.008 dB at code 0 (Adc 72.3 dB), 0.003 dB at code 16
(79.7 dB) and 0.001 dB at code 31 (93.6 dB).

The simulated gain at 1 kHz at the trimmed code is 0.19 dB at tt, so it is
not set by Adc. The cells that read ladder nodes see the outputs' common mode,
which the CMFB holds about 8 mV above vcm, while Gin reads the input at vcm.
A common-mode error dV changes Gm by about -dV/Vov_sat, so Gin ends up about
1 % above the other nine cells.

## Using it

You need ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with
numpy and scipy, and the `signoff` command, which judges the project's
benches against the specification. `signoff` is a tool the project needs, not
part of it. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # netlist the cells and run the filter's response at tt
make check    # pytest, then signoff run on every configuration, then the pending list
```

`make` takes about a minute and `make check` about 12 minutes on 8 cores.
The block benches are run by hand, for example
`signoff sim signoff/novagm.toml headroom --corner ss_cold`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: gm_cell, bias_core, trim_dac |
| spice/ | ladder and top level |
| benches/ | ngspice testbenches and their shared fixtures |
| src/novagm/ | measurement code: ngspice output, fc extraction, worst case, tone projection, trim procedure, command benches |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review table, design failures |
