<!-- ----------------------------------------------------------------------
     README.md  Lenkor 2.4 GHz cascode LNA in SKY130
     ---------------------------------------------------------------------- -->

# Lenkor

Lenkor is a 2.4 GHz low-noise amplifier IP in SKY130 for the receive path of
an industrial wireless sensor chip. It covers 2.40 to 2.48 GHz from a 1.62 to
1.98 V supply over -40 to 105 C. The amplifier is a single-stage cascode with
inductive source degeneration. The input and cascode devices are one stack of
128 series pairs of nfet_01v8 fingers, 2.5/0.15 um each, and every pair
shares an uncontacted diffusion island, so the cascode node stays small. Bias
comes from a 20 uA reference mirrored into a replica of 8 pairs of the stack,
and the cascode gate sits on a res_high_po divider at three quarters of VDD.
The core is drawn by one Magic script, and every figure below is simulated
on its extracted netlist. The datasheet, `doc/datasheet.rst`, gives every
figure at every corner with its source, the model against the transistors,
the compression point, the layout and the planted faults.

## 1 Block diagram

```
                VDD (bench: 1 nH + 0.2 ohm)
                 |              |
                Ld           20 pF bypass, 7.3 ohm damping
                 |
rfin --pad-- Lg -- Rg_est -- rfi -- Cblk --+-- vg         drn -- Cser --+-- rfout --pad-- 50 ohm
                                          |   (stack of 128 pairs)     |
                               Rfeed 15 kohm     cascode gate vcas    Csh
                                          |                |           |
 iref <-- 20 uA sink      replica 8 pairs (vb)   divider 3/4 VDD + 4.5 pF
                                    source -- src -- Ls -- VSS
```

The blocks are hand-written SPICE subcircuits in `ip/`, listed in the
following table. Everything from `lna_core` down is kit devices and is drawn.
The coils and the gate-resistance estimate sit one level above it, and their
values are in `ip/lna_coils.spice` (Lg 8.1 nH, Ls 0.35 nH, Ld 2.75 nH, each
with a Q of 12).

| Block        | File                  | Ports                          |
|--------------|-----------------------|--------------------------------|
| lna_pair     | ip/lna_pair.spice     | g1 s1 vcas d2 vss              |
| lna_stack    | ip/lna_stack.spice    | g1 s1 vcas d2 vss              |
| lna_bias     | ip/lna_bias.spice     | vdd iref vcas vg vss           |
| lna_cas_bias | ip/lna_cas_bias.spice | vdd vcas vss                   |
| lna_core     | ip/lna_core.spice     | vdd vss iref rfi src drn rfo   |
| coil         | ip/coil.spice         | a b                            |
| lna          | ip/lna.spice          | vdd vss iref rfin rfout        |

The reference input `iref` takes a 20 uA sink to ground. Its compliance is
the voltage left at the pin, 0.356 V at the lowest (ss_cold, 1.62 V, -40 C)
and 0.641 V at tt, so the sink must work with 0.3 V across it.

## 2 Results

The figures below come from one run of `bash .ci/run` on a clean clone
(319 s on 8 cores), which runs `signoff run` on `signoff/lenkor.toml` and
`signoff/lna_core.toml`. Every figure marked extracted is simulated on the
extracted netlist of the drawn core (capacitance only) with the coils and
`Rg_est` around it. The cascode-node bench also runs the schematic of the
core, for comparison.
Each figure is given at tt (1.8 V, 27 C) and at the worst of the four corners
tt, ss_hot, ss_cold and ff_cold. The cascode noise share is the share of the
amplifier's own output noise at 2.48 GHz, with the source and load
resistors noiseless, that comes from the 128 cascode fingers.

| Figure                            | Bench        | Source    | tt             | Worst corner     | Specification    | Unit |
|-----------------------------------|--------------|-----------|----------------|------------------|------------------|------|
| Noise figure, band maximum        | noise        | extracted | 1.71           | 2.30 (ss_hot)    | 3.0 tt, 4.0      | dB   |
| Cascode noise share, 2.48 GHz     | noise        | extracted | 4.57           | 5.81 (ss_hot)    | 10               | %    |
| S21, band minimum                 | sp           | extracted | 15.07          | 14.26 (ss_hot)   | 12               | dB   |
| S11, band maximum                 | sp           | extracted | -10.77         | -10.71 (ss_hot)  | -8 (-10)         | dB   |
| Rollett K, 0.1 to 10 GHz          | sp           | extracted | 1.41           | 1.33 (ss_hot)    | above 1          |      |
| abs(Delta), 0.1 to 10 GHz         | sp           | extracted | 0.995          | 0.995 (ss_hot)   | below 1          |      |
| Transducer gain, -40 dBm tone     | tran         | extracted | 15.09          | 14.30 (ss_hot)   | 12               | dB   |
| Supply power, 20 mismatch samples | power        | extracted | 10.00 to 11.27 | tt only          | 12               | mW   |
| Input P1dB, 2.44 GHz              | p1db         | extracted | -9.05          | tt only          | -22 (stretch)    | dBm  |
| Model noise figure, 2.44 GHz      | model        | model     | 1.69           | 2.27 (ss_hot)    | 4.0 (own)        | dB   |
| Model against transistors, 2.44 GHz | model      | model, extracted | 0.006   | 0.009 (ss_hot)   | 0.3              | dB   |
| M1 drain-source voltage           | bias         | extracted | 0.495          | 0.310 (ss_cold)  | 0.25 (own)       | V    |
| Voltage left at iref              | bias         | extracted | 0.641          | 0.356 (ss_cold)  | 0.3 (own)        | V    |
| Cascode node per pair             | cascode_node | extracted | 3.61           | 4.00 (ss_cold)   | 2.7 to 4.5 (own) | fF   |
| Cascode node per pair             | cascode_node | schematic | 3.54           | 3.93 (ss_cold)   |                  | fF   |

Rows marked own are the project's, from the design review, and the model's
noise figure is held to the specification's 4.0 dB by a row of its own. The
model row compares the small-signal model (`lenkor/model.py`, bench `model`)
with the transistors' `.noise` of the same extracted netlist at 2.44 GHz, as
an absolute difference. Both configurations end with SIGNOFF PASS:
`signoff/lenkor.toml` meets every row and catches its two planted circuit
faults, and `signoff/lna_core.toml` is clean in DRC (the kit's KLayout deck
and Magic's full rules), matches 313 devices and 7 ports in LVS, meets its
noise row on the extraction and catches the planted layout fault.

The crossings of the ranges were run once on the extracted core by
`make crossings`, and `doc/crossings.rst` records every figure. Every binding
row is met there. The worst figures are a noise figure of 2.26 dB, S21 of
13.69 dB, K of 1.27 and 0.556 V at iref (all ss at 1.62 V and 105 C with low
passives), 0.354 V across M1 (fs at 1.62 V and 105 C), and S11 of -9.80 dB
(ff at 1.62 V and 105 C with low passives), which misses the -10 dB stretch
row only.

## 3 Layout

The core is drawn by `layout/lna_core.tcl` in Magic. The stack and the
replica are painted directly, with uncontacted islands and poly bars joining
the gates at both ends, and the resistors, MIM capacitors and PMOS mirror
come from Magic's device generators for the kit. The core measures 323.5 by
158.7 um (51,349 um2 by signoff's area figure), most of it MIM capacitance.

![Drawn core](doc/lna_core_layout.png)

`make picture` draws this PNG from the built GDS with `layout/picture.py`.

## 4 Use

The tools needed are ngspice 45, Magic, Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the
sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is
signed off.

Two commands do all the work on a fresh machine:

```
make          # the core drawn, then sp, noise, tran, power and the model at tt, with their figures
make check    # what CI runs: layout, extraction, tests, signoff run on each configuration, then signoff/pending
```

`make layout` builds the core's GDS into `build/layout`, and `make extract`
runs the LVS match and writes `build/extracted/lna_core.spice`. Outside CI,
`make p1db` runs the compression sweep at tt and records it in
`doc/p1db.rst`, `make crossings` runs the crossings into `doc/crossings.rst`,
`make touchstone` writes one `.s2p` file a corner into `build/touchstone`,
and `make plots` draws the datasheet's plots into `doc/plots` from the last
`signoff run` of the amplifier. `.ci/run` checks that the tools are
installed, runs `make check` and prints its time.

## 5 Layout of the project

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| ip/        | the blocks, one subcircuit a file, and the coil values          |
| bench/     | ngspice testbenches: sp, noise, tran, power, p1db, and the core with its coils |
| layout/    | the core's Magic script, the label step and the picture script  |
| lenkor/    | ngspice output and netlist reading, figures, bench scripts, the small-signal model, the cascode-node bench, records and plots |
| tests/     | pytest cases, their inputs and the planted faults in `tests/cases/` |
| signoff/   | sign-off configurations, locked limits, open items              |
| crossings/ | the configuration of the crossings, run outside CI              |
| doc/       | datasheet and its plots, design review, design failures, records of the crossings and the compression sweep |
