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
and the cascode gate sits on a res_high_po divider at two thirds of VDD.

## 1 Block diagram

```
                VDD (bench: 1 nH + 0.2 ohm)
                 |              |
                Ld           20 pF bypass, 4 ohm damping
                 |
rfin --pad-- Lg -- Rg_est -- rfi -- Cblk --+-- vg         drn -- Cser --+-- rfout --pad-- 50 ohm
                                          |   (stack of 128 pairs)     |
                               Rfeed 15 kohm     cascode gate vcas    Csh
                                          |                |           |
 iref <-- 20 uA sink      replica 8 pairs (vb)   divider 2/3 VDD + 4.5 pF
                                    source -- src -- Ls -- VSS
```

The blocks are hand-written SPICE subcircuits in `ip/`, listed in the
following table. Everything from `lna_core` down is kit devices, and the
coils and the gate-resistance estimate sit one level above it.

| Block        | File                  | Ports                          |
|--------------|-----------------------|--------------------------------|
| lna_pair     | ip/lna_pair.spice     | g1 s1 vcas d2 vss              |
| lna_stack    | ip/lna_stack.spice    | g1 s1 vcas d2 vss              |
| lna_bias     | ip/lna_bias.spice     | vdd iref vcas vg vss           |
| lna_cas_bias | ip/lna_cas_bias.spice | vdd vcas vss                   |
| lna_core     | ip/lna_core.spice     | vdd vss iref rfi src drn rfo   |
| coil         | ip/coil.spice         | a b                            |
| lna          | ip/lna.spice          | vdd vss iref rfin rfout        |

## 2 Results

The figures below come from one run of `make check`, which runs
`signoff run signoff/lenkor.toml`, in a clean clone. They are simulated on the
schematic of `lna_core` with estimated wire loads. The core is not drawn yet,
so no figure comes from an extracted layout. Each figure is given at tt
(1.8 V, 27 C) and at the worst of the four corners tt, ss_hot, ss_cold and
ff_cold.

| Figure                            | Bench | tt             | Worst corner    | Specification | Unit |
|-----------------------------------|-------|----------------|-----------------|---------------|------|
| Noise figure, band maximum        | noise | 1.77           | 2.31 (ss_hot)   | 3.0 tt, 4.0   | dB   |
| Cascode noise share, 2.48 GHz     | noise | 5.7            | 8.1 (ss_hot)    | 10            | %    |
| S21, band minimum                 | sp    | 17.10          | 16.12 (ss_hot)  | 12            | dB   |
| S11, band maximum                 | sp    | -19.6          | -17.0 (ss_cold) | -8 (-10)      | dB   |
| Rollett K, 0.1 to 10 GHz          | sp    | 3.74           | 2.79 (ff_cold)  | above 1       |      |
| abs(Delta), 0.1 to 10 GHz         | sp    | 0.994          | 0.995 (ss_hot)  | below 1       |      |
| Transducer gain, -40 dBm tone     | tran  | 17.18          | 16.23 (ss_hot)  | 12            | dB   |
| Supply power, 20 mismatch samples | power | 10.08 to 11.22 | tt only         | 12            | mW   |
| Input P1dB, 2.44 GHz              | p1db  | -12.9          | tt only         | -22 (stretch) | dBm  |

The small-signal model, the drawn core and its extraction are not built yet.
They stand in `signoff/pending` with the planted faults and the crossings of
the ranges, so the run ends with SIGNOFF OPEN.

## 3 Use

The tools needed are ngspice 45, Magic, Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the
sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is
signed off.

Two commands do all the work on a fresh machine:

```
make          # the amplifier at tt: sp, noise, tran and power, with their figures
make check    # what CI runs: the tests, signoff run whole, then signoff/pending
```

`make p1db` runs the compression sweep at tt. `.ci/run` checks that the tools
are installed and runs `make check`.

## 4 Layout of the project

| Folder    | Contents                                                   |
|-----------|------------------------------------------------------------|
| ip/       | the blocks, one subcircuit a file                          |
| bench/    | ngspice testbenches: sp, noise, tran, power, p1db          |
| lenkor/   | `measure.py`, figures from the raw files ngspice writes     |
| tests/    | pytest cases of the measurement module and the blocks      |
| signoff/  | sign-off configuration, locked limits, open items          |
| doc/      | design review table and design failures                    |
