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
and the cascode gate sits on a res_high_po divider at three quarters of VDD,
held to VDD in band by 2.7 pF of MIM. The IP has four ground pins, so that
the currents of the output match and the supply bypass never return through
the substrate's pin, and the substrate pin is damped to the bypass pin by
20 ohm. It is unconditionally stable from 0.1 to 40 GHz and matched with
0.5 nH on every ground pin, and with up to 1 nH on any one of them.
The core is drawn by one Magic script, and every figure below is simulated
on its extracted netlist inside that package. A differential version of the
same merged-stack cascode (section 3) is drawn too, and its figures are
simulated on its extracted core in the same package. The datasheet,
`doc/datasheet.rst`, gives every figure at every corner with its source, the
package, the model against the transistors, the compression point, the
layout and the planted faults.

## 1 Block diagram

```
                VDD (package: 1 nH + 0.2 ohm)
                 |              |
                Ld           20 pF bypass, 7.3 ohm damping -- vss_byp
                 |                                               |
rfin --pad-- Lg -- Rg_est -- rfi -- Cblk --+-- vg         drn -- Cser --+-- rfout --pad-- 50 ohm
                                          |   (stack of 128 pairs)     |
                               Rfeed 15 kohm     cascode gate vcas    Csh -- vss_out
                                          |                |
 iref <-- 20 uA sink      replica 8 pairs (vb)   divider 3/4 VDD to vss
                                                 2.7 pF to VDD
                                                 51 ohm + 4.5 pF -- vss_cas
                                    source -- src -- Ls -- board
                           vss (substrate, bulk) -- 20 ohm -- vss_byp
```

The blocks are hand-written SPICE subcircuits in `ip/`, listed in the
following table. Everything from `lna_core` down is kit devices and is drawn.
The coils and the gate-resistance estimate sit one level above it, and their
values are in `ip/lna_coils.spice` (Lg 7.6 nH, Ls 0.5 nH, Ld 2.75 nH, each
with a Q of 12).

| Block        | File                  | Ports                                                |
|--------------|-----------------------|------------------------------------------------------|
| lna_pair     | ip/lna_pair.spice     | g1 s1 vcas d2 vss                                    |
| lna_stack    | ip/lna_stack.spice    | g1 s1 vcas d2 vss                                    |
| lna_bias     | ip/lna_bias.spice     | vdd iref vcas vg vss en enb                          |
| lna_cas_bias | ip/lna_cas_bias.spice | vdd vcas vss vss_cas en                              |
| lna_enable   | ip/lna_enable.spice   | vdd en enb vss                                       |
| lna_core     | ip/lna_core.spice     | vdd vss vss_cas vss_out vss_byp iref rfi src drn rfo en |
| coil         | ip/coil.spice         | a b                                                  |
| lna          | ip/lna.spice          | vdd vss vss_cas vss_out vss_byp vss_src iref rfin rfout en |

Each ground pin takes a pad and a down-bond of its own, as in the following
table. `vss_src` is the board end of the source coil, which returns to the
board on its own.

| Pin     | Returns                                           | Why it is apart                                   |
|---------|---------------------------------------------------|---------------------------------------------------|
| vss     | substrate, the stack's bulk, bias and divider foot, 20 ohm to vss_byp | the stack's bulk senses this pin's voltage |
| vss_cas | cascode decoupling Cdec, through 51 ohm            | on vss it turns the cascode gate inductive       |
| vss_out | output match shunt capacitor Csh                   | carries the output current                       |
| vss_byp | supply bypass and its damping                      | carries the tank's current                       |

The reference input `iref` takes a 20 uA sink to vss, switched off with
`en` (section 5). Its compliance is
the voltage left at the pin, 0.356 V at the lowest (ss_cold, 1.62 V, -40 C)
and 0.641 V at tt, so the sink must work with 0.3 V across it.

The enable input `en` is a 1.8 V CMOS input, high for on. It drives one
inverter inside the core and the gates of three switches, and draws no DC
current. Section 5 gives the power-down mode.

## 2 Results

The figures below come from one run of `bash .ci/run` on a clean clone of
commit 3aaad55 (1242 s on 8 cores, with an empty HOME), which runs `signoff
run` on `signoff/lenkor.toml`, `signoff/lna_core.toml`,
`signoff/lenkor_diff.toml` and `signoff/lna_diff_core.toml`. The two cores'
configurations ended with SIGNOFF PASS. The two amplifiers' ended with
SIGNOFF OPEN, because each misses one row of its own, `mode_change_stress`,
which stands in `signoff/pending` with its best figure (section 5); every
other row is met. The clean-clone run of commit 1bda514 (1527 s), whose
measures share their tone fit and readers but whose design is the same,
ended the same way and gave the same value for every figure of both
amplifiers. Every
bench includes `bench/package.spice`: VDD through 1 nH and 0.2 ohm, each
ground pin through 0.2 nH and 0.05 ohm, and the ports, pads and source coil
on the board. Every figure marked extracted is simulated on the extracted
netlist of the drawn core (capacitance only) with the coils and `Rg_est`
around it. The cascode-node bench also runs the schematic of the core, for
comparison. Each figure is given at tt (1.8 V, 27 C) and at the worst of the
four corners tt, ss_hot, ss_cold and ff_cold. The cascode noise share is the
share of the amplifier's own output noise at 2.48 GHz, with the source and
load resistors noiseless, that comes from the 128 cascode fingers.

| Figure                            | Bench        | Source    | tt             | Worst corner     | Specification    | Unit |
|-----------------------------------|--------------|-----------|----------------|------------------|------------------|------|
| Noise figure, band maximum        | noise        | extracted | 1.68           | 2.26 (ss_hot)    | 3.0 tt, 4.0      | dB   |
| Noise figure at tt, band maximum  | noise        | extracted | 1.68           | tt only          | 1.80 (own)       | dB   |
| Cascode noise share, 2.48 GHz     | noise        | extracted | 4.33           | 5.54 (ss_hot)    | 10               | %    |
| S21, band minimum                 | sp           | extracted | 14.49          | 13.71 (ss_hot)   | 12               | dB   |
| S11, band maximum                 | sp           | extracted | -14.58         | -13.63 (ff_cold) | -8 (-10)         | dB   |
| S12, band maximum                 | sp           | extracted | -29.88         | -29.50 (ss_hot)  |                  | dB   |
| Rollett K, 0.1 to 10 GHz          | sp           | extracted | 2.03           | 1.84 (ff_cold)   | above 1          |      |
| abs(Delta), 0.1 to 10 GHz         | sp           | extracted | 0.995          | 0.995 (ss_hot)   | below 1          |      |
| Rollett K, 0.1 to 40 GHz          | sp           | extracted | 1.70           | 1.63 (ff_cold)   | above 1 (own)    |      |
| abs(Delta), 0.1 to 40 GHz         | sp           | extracted | 0.995          | 0.995 (ss_hot)   | below 1 (own)    |      |
| K to 40 GHz, 0.5 nH on vss alone  | sp           | extracted | 1.65           | 1.57 (ff_cold)   | above 1 (own)    |      |
| K to 40 GHz, 0.5 nH on vss_byp alone | sp        | extracted | 1.60           | 1.53 (ff_cold)   | above 1 (own)    |      |
| K to 40 GHz, 0.5 nH on every pin  | sp           | extracted | 1.106          | 1.106 (ff_cold)  | above 1 (own)    |      |
| S11, 0.5 nH on every pin          | sp           | extracted | -11.88         | -10.67 (ff_cold) | -8 (own)         | dB   |
| S21, 0.5 nH on every pin          | sp           | extracted | 15.18          | 14.22 (ss_hot)   | 12 (own)         | dB   |
| Drain-source coupling             | sp           | extracted | 22.17          | same at every corner | 25 (own)     | fF   |
| Gate bus to AC grounds            | sp           | extracted | 85.05          | same at every corner | 100 (own)    | fF   |
| Transducer gain, -40 dBm tone     | tran         | extracted | 14.56          | 13.73 (ss_hot)   | 12               | dB   |
| Supply power, 20 mismatch samples | power        | extracted | 9.74 to 11.10  | tt only          | 12               | mW   |
| Input P1dB, 2.44 GHz              | p1db         | extracted | -9.44          | tt only          | -22 (stretch)    | dBm  |
| Off current, en low               | off          | extracted | 0.181          | 0.199 (ff_cold)  | 1 (own)          | uA   |
| Wake-up, en rising                | wake         | extracted | 0.295          | 0.352 (ss_cold)  | 1 (own)          | us   |
| Terminal voltage over VDD, en switching | wake   | extracted | 1.00011        | 1.00014 (ss_cold) | 1 (own), pending |      |
| Model noise figure, 2.44 GHz      | model        | model     | 1.67           | 2.25 (ss_hot)    | 4.0 (own)        | dB   |
| Model against transistors, 2.44 GHz | model      | model, extracted | 0.0045  | 0.0083 (ss_hot)  | 0.3              | dB   |
| M1 drain-source voltage           | bias         | extracted | 0.496          | 0.310 (ss_cold)  | 0.25 (own)       | V    |
| Voltage left at iref              | bias         | extracted | 0.641          | 0.356 (ss_cold)  | 0.3 (own)        | V    |
| Cascode node per pair             | cascode_node | extracted | 3.67           | 4.10 (ss_cold)   | 2.7 to 4.5 (own) | fF   |
| Cascode node per pair             | cascode_node | schematic | 3.57           | 4.01 (ss_cold)   |                  | fF   |

Rows marked own are the project's, from the design review, and the model's
noise figure is held to the specification's 4.0 dB by a row of its own. The
model row compares the small-signal model (`lenkor/model.py`, bench `model`)
with the transistors' `.noise` of the same extracted netlist at 2.44 GHz, as
an absolute difference. `signoff/lenkor.toml` meets every row but
`mode_change_stress` and catches its four planted circuit faults, and
`signoff/lna_core.toml` is clean in DRC (the kit's KLayout deck and Magic's
full rules), matches in LVS, meets its noise row on the extraction, passes
its LEF check and catches the planted layout fault. `signoff/pending` holds
the `mode_change_stress` row of each amplifier and nothing else.

The rows at 0.5 nH run the `sp` bench with one parameter of
`bench/package.spice` raised (`return_vss`, `return_byp` or `ground_return`)
at every corner. The two loops that 0.5 nH opened in the earlier drawing are
closed by two parts of the core. The stack's bulk loop through `vss` is
damped by 20 ohm of res_high_po from `vss` to `vss_byp`. The cascode gate is
held to VDD in band by 2.7 pF of MIM, because VDD is held by the bypass and
damped above the band, while Cdec's 51 ohm damping keeps the gate resistive
on the `vss_cas` pin above the band. The hold also takes the damping's
noise off the input gate and raises the input's real part from about 28 to
40 ohm, so Ls came down to 0.5 nH and Lg to 7.6 nH (design failures 32 to 34).

The package's ground return was swept by `make ground_return` on the
extraction of commit 3b02c11 (sp and noise benches at the four corners,
`doc/ground_return.rst`), with every pin at 0 to 1 nH and with each pin
alone at 0.5 and 1 nH and the others at 0.2 nH. The following table gives
the largest return at which K stays above 1 and abs(Delta) below 1 from 0.1
to 40 GHz, S11 at or below -8 dB and S21 at or above 12 dB in band, at every
corner.

| Pins               | Largest return | Least K to 40 GHz there | Worst S11 there     | At the next return        |
|--------------------|----------------|-------------------------|---------------------|---------------------------|
| vss alone          | 1 nH           | 1.56 (ff_cold)          | -10.66 dB (ff_cold) | none run                  |
| vss_cas alone      | 1 nH           | 1.13 (ss_hot)           | -13.51 dB (ff_cold) | none run                  |
| vss_out alone      | 1 nH           | 1.63 (ff_cold)          | -13.88 dB (ff_cold) | none run                  |
| vss_byp alone      | 1 nH           | 1.51 (ff_cold)          | -12.91 dB (ff_cold) | none run                  |
| every pin together | 0.5 nH         | 1.105 (ff_cold)         | -10.70 dB (ff_cold) | S11 -7.91 dB at 1 nH (ff_cold) |

With every pin at 1 nH, K stays above 1 at every corner, and only S11 at
ff_cold misses. The crossings of the ranges were run once on the extracted
core in the package by `make crossings` on commit 52125a5, and
`doc/crossings.rst` records every figure. Every binding row is met there,
the rows at 0.5 nH and the stretch row of S11 included. The worst figures
are a noise figure of 2.24 dB, S21 of 13.41 dB, S11 of -11.64 dB and, with
every pin at 0.5 nH, K of 1.08 and S11 of -9.61 dB, all at ss at 1.62 V and
105 C with low passives. The row of 1.80 dB at tt is printed there but binds
only at tt.

The noise figure at tt on the extraction came down from 1.955 dB in the
earlier drawing (the clean-clone CI run of commit 1cc588b) to 1.822 dB with
the redrawn stack and the link (`signoff sim signoff/lenkor.toml noise
--corner tt` on that extraction, with Ls 0.55 nH and Lg 8.1 nH, run once),
and to 1.682 dB with the hold to VDD and the new coils (the CI run above).
The following budget splits the output noise of that CI run's `noise` run at
tt on the extracted core by block (`python3 -m lenkor.noise_budget` on the
run folder), with the noise figure that the amplifier would have at
2.44 GHz without each block.

| Source                          | Share of output noise (%) | Noise figure without it (dB) |
|---------------------------------|---------------------------|------------------------------|
| Lg coil loss                    | 42.89                     | 1.035                        |
| input devices                   | 34.42                     | 1.170                        |
| gate resistance estimate        | 5.64                      | 1.598                        |
| bypass damping                  | 5.01                      | 1.607                        |
| cascode devices                 | 4.13                      | 1.620                        |
| gate feed                       | 3.70                      | 1.626                        |
| Ld coil loss                    | 1.75                      | 1.653                        |
| Ls coil loss                    | 1.56                      | 1.656                        |
| substrate link                  | 0.48                      | 1.671                        |
| cascode damping                 | 0.18                      | 1.675                        |
| bias devices                    | 0.11                      | 1.676                        |
| package                         | 0.09                      | 1.676                        |
| cascode divider and other core resistors | 0.02             | 1.677                        |
| the bench's enable and reference resistors | 0.01           | 1.677                        |
| power-down switches             | 0.00                      | 1.677                        |

The noise figure at 2.44 GHz is 1.677 dB in this run. The cascode damping,
about 0.2 dB in the earlier drawing (design review, DR41, with the damping
made noiseless), now costs 0.002 dB. The bypass damping
reaches the input through the hold capacitor and costs 0.07 dB. The
differential core keeps its drawing, because its vcas noise is common mode:
its `noise_diff` at tt read 2.0202 dB with 0, 3 and 5 pF from vcas to VDD
beside its extraction.

## 3 Differential version

The differential version is two halves of the same merged-stack cascode, p
and n, each a stack of 96 pairs of the same pair cell at 2.52 mA, with one
bias generator and one cascode divider shared by both. The two halves'
sources meet through their source coils at `vss_src`, a pin of its own, so
the differential mode sees every ground pin, the supply and the cascode gate
as a virtual ground. The common mode sees each of them carry both halves'
currents, and a first estimate gave it as much gain as the differential mode.
It was designed first. The stabiliser is 60 ohm in parallel with 1.2 pF from
the supply to the drain coils' centre tap `ctap`, inside the core. In the
common mode each half sees twice this in series with its drain coil, so the
tank collapses in band, and the differential mode does not see it. Each
drain also has a snubber of 508 ohm and 27 fF to the supply, because the
drain-source wiring makes the drains slightly active from 11 to 20 GHz once
vcas is a virtual ground (design failure 21).

```
                    VDD (package: 1 nH + 0.2 ohm), 20 pF bypass damped to vss_byp
                     |
                 Rcm 60 ohm || Ccm 1.2 pF
                     |
                   ctap ----------------------------.
                     |                              |
                    Ldp 5.5 nH                     Ldn 5.5 nH
                     |                              |
 rfinp -- Lgp -- Rg -- inp -- Cblk --+ vgp     drnp -- Cser --+-- rfoutp (50 ohm)
                                     | half p (96 pairs)      Csh -- vss_out
                           Rfeed from vb    vcas (shared, Cdec damped to vss_cas)
 rfinn -- Lgn -- Rg -- inn -- Cblk --+ vgn     drnn -- Cser --+-- rfoutn (50 ohm)
                                     | half n (96 pairs)      Csh -- vss_out
            srcp -- Lsp --+-- Lsn -- srcn       each drain: 508 ohm + 27 fF snubber to VDD
                          |
                       vss_src
 iref --> one mirror and an 8-pair replica (vb), shared; substrate, bulks and bias on vss
```

The blocks of the differential version are listed below. `lna_pair` and
`lna_cas_bias` are the single-ended blocks as signed off, and every other
single-ended block is left as it is. The coil values and each half's gate
resistance are in `ip/lna_diff_coils.spice` (Lg 10.8 nH, Ls 0.7 nH, Ld 5.5 nH,
each with a Q of 12).

| Block         | File                   | Ports                                                                               |
|---------------|------------------------|-------------------------------------------------------------------------------------|
| lna_half_stack | ip/lna_half_stack.spice | g1 s1 vcas d2 vss                                                                |
| lna_diff_bias | ip/lna_diff_bias.spice | vdd iref vcas vb vss en enb                                                         |
| lna_diff_core | ip/lna_diff_core.spice | vdd vss vss_cas vss_out vss_byp iref inp inn srcp srcn drnp drnn outp outn ctap en  |
| lna_diff      | ip/lna_diff.spice      | vdd vss vss_cas vss_out vss_byp vss_src iref rfinp rfinn rfoutp rfoutn en           |

The pins keep the single-ended core's reasons. `vss_out` takes both halves'
Csh, `ctap` is the drain coils' centre tap, and `vss_src` is the source
coils' centre, which returns to the board through its own down-bond. The
pair count and the half current were chosen together by `make sizing`, a
sweep of 64 to 128 pairs and 2.50 to 3.00 mA a half at ss_hot
(`doc/sizing.rst`). 96 pairs at 2.50 mA meets the noise, gain and power bars
of that sweep with 1 dB more gain than 112 pairs.

The core `lna_diff_core` is drawn (section 4), and every differential bench
simulates its extraction, capacitance only, inside the package. The figures
below come from the clean-clone CI run of commit 3aaad55 (section 2).
The balun of the benches is two E sources of plus and minus 0.5, each
through 50 ohm, so the noise figure is referred to a 100 ohm differential
source at 290 K, the image of 50 ohm through a lossless balun.

| Figure                              | Bench      | Source    | tt             | Worst corner     | Specification  | Unit |
|-------------------------------------|------------|-----------|----------------|------------------|----------------|------|
| Noise figure, band maximum          | noise_diff | extracted | 2.02           | 2.68 (ss_hot)    | 3.0 tt, 4.0    | dB   |
| Cascode noise share, 2.48 GHz       | noise_diff | extracted | 6.60           | 8.71 (ss_hot)    | 10             | %    |
| Sdd21, band minimum                 | sp_diff    | extracted | 16.79          | 15.07 (ss_hot)   | 12             | dB   |
| Sdd11, band maximum                 | sp_diff    | extracted | -16.36         | -14.98 (ff_cold) | -8 (-10)       | dB   |
| Sdd22, band maximum                 | sp_diff    | extracted | -7.13          | -4.89 (ss_hot)   |                | dB   |
| Kdd, 0.1 to 10 GHz                  | sp_diff    | extracted | 2.59           | 2.28 (ff_cold)   | above 1        |      |
| Kdd, 0.1 to 40 GHz                  | sp_diff    | extracted | 2.59           | 2.28 (ff_cold)   | above 1 (own)  |      |
| abs(Delta_dd), 0.1 to 40 GHz        | sp_diff    | extracted | 0.9991         | 0.9993 (ss_hot)  | below 1 (own)  |      |
| Kcc, 0.1 to 10 GHz                  | sp_diff    | extracted | 3.00           | 2.77 (ss_cold)   | above 1        |      |
| Kcc, 0.1 to 40 GHz                  | sp_diff    | extracted | 1.56           | 1.53 (ff_cold)   | above 1 (own)  |      |
| Kcc to 40 GHz, 0.5 nH on vss alone  | sp_diff    | extracted | 1.51           | 1.47 (ff_cold)   | above 1 (own)  |      |
| Kcc to 40 GHz, 0.5 nH on every pin  | sp_diff    | extracted | 1.10           | 1.09 (ff_cold)   | above 1 (own)  |      |
| abs(Delta_cc), 0.1 to 40 GHz        | sp_diff    | extracted | 0.9904         | 0.9912 (ff_cold) | below 1 (own)  |      |
| Sdd21 over Scc21, band minimum      | sp_diff    | extracted | 12.68          | 12.37 (ss_cold)  | 10 (own)       | dB   |
| Sdd21 over Sdc21 and Scd21          | sp_diff    | extracted | 124.0          | 123.7 (ss_hot)   | 40 (own)       | dB   |
| Drain-source coupling, larger half  | sp_diff    | extracted | 16.73          | same at every corner | 25 (own)   | fF   |
| A against B capacitance, worst pair over its allowance | sp_diff | extracted | 0.00027 | same at every corner | 1 (own) |  |
| Transducer gain, -40 dBm tone       | tran_diff  | extracted | 17.10          | 15.43 (ss_hot)   | 12             | dB   |
| Supply power, 20 mismatch samples   | power_diff | extracted | 8.72 to 10.41  | tt only          | 12             | mW   |
| Gain between the outputs, 20 samples | balance   | extracted | 0.043 at most  | tt only          | 0.3 (own)      | dB   |
| Phase from 180 degrees, 20 samples  | balance    | extracted | 0.112 at most  | tt only          | 3 (own)        | deg  |
| Input P1dB, 2.44 GHz                | p1db_diff  | extracted | -11.44         | tt only          | -22 (stretch)  | dBm  |
| Off current, en low                 | off_diff   | extracted | 0.181          | 0.199 (ff_cold)  | 1 (own)        | uA   |
| Wake-up, en rising                  | wake_diff  | extracted | 0.295          | 0.352 (ss_hot)   | 1 (own)        | us   |
| Terminal voltage over VDD, en switching | wake_diff | extracted | 1.00025     | 1.00034 (ss_cold) | 1 (own), pending |    |
| M1 drain-source voltage, lower half | bias_diff  | extracted | 0.516          | 0.327 (ss_cold)  | 0.25 (own)     | V    |
| Voltage left at iref                | bias_diff  | extracted | 0.641          | 0.356 (ss_cold)  | 0.3 (own)      | V    |
| Model against transistors, NF       | model_diff | model     | 0.0018         | 0.0026 (ss_hot)  | 0.3            | dB   |

`signoff/lna_diff_core.toml` ends with SIGNOFF PASS, and
`signoff/lenkor_diff.toml` with SIGNOFF OPEN, whose one missed row,
`mode_change_stress`, stands in `signoff/pending` (section 5). The model's differential half
circuit (`lenkor/model_diff.py`) folds the run's netlist into half p with
every shared net on ground, and its noise figure is within 0.003 dB of the
extracted transistors' at every corner. Three planted faults guard the
differential version: the centre tap decoupled to the bypass pin (caught by
the rejection row), half n's rows drawn without the strip trim (caught by
the A against B row at 8.89, while mode conversion stays at 49 dB), and
half n's gate lead painted in half p's place (caught by LVS). Sdd22 is not
matched, since the output match was set for gain, so a load other than
50 ohm a side moves the gain.

The ground return of both modes is recorded by `make common_mode_return`
(`doc/common_mode_return.rst`) on the four-port with the extracted core at
the four corners, with every pin at 0 to 1 nH and with each pin alone at
0.5 and 1 nH (run outside CI on commit 7f8c5c4). Each pin alone and every pin together hold to 1 nH,
the largest return run, at every corner. Kcc from 0.1 to 40 GHz is 1.09 or
more with every pin at 0.5 nH, 1.03 or more at 1 nH, and 1.19 or more with
any one pin alone at 1 nH (`vss_cas` at ss_hot). The
`vss` pin holds alone only through the core's damped path of 20 ohm to
`vss_byp`. Without it, 0.5 nH on `vss` gave Kcc of 0.49 at ff_cold on the
schematic (design failure 24). The differential figures do not move with
the return.

## 4 Layout

The core is drawn by `layout/lna_core.tcl` in Magic. The stack and the
replica are painted directly, with uncontacted islands, and the resistors,
MIM capacitors and PMOS mirror come from Magic's device generators for the
kit. Each contact strip of the stack climbs only at its own end of the row,
sources to metal3 lanes on one side and drains to metal4 lanes on the other,
and each strip's metal1 stops 0.80 um short of the end where the other net
climbs, as in the differential core. The cascode gates' poly bars and the
metal2 cascode bus are drawn at each row's drain end only, which keeps vg to
vcas at 31.7 fF (68.2 fF before). The extraction couples drn to src by
22.2 fF (33.9 fF before). The substrate link lies under the `vss_byp` bar,
and the hold capacitor sits on top of Cdec's column. The core measures
323.5 by 162.5 um (52,569 um2 by signoff's area figure), most of it MIM
capacitance, and LVS matches 327 devices and 11 ports.

![Drawn core](doc/lna_core_layout.png)

`make picture` draws this PNG from the built GDS with `layout/picture.py`.

The differential core is drawn by `layout/lna_diff_core.tcl` with the same
painting procedures (`layout/painters.tcl`). Half n is the mirror image of
half p about the vertical centre line, and the replica sits on that line.
Each half's sources leave on its outer side on metal3, and its drains are
collected on metal4 on the inner side and along the array's top edge. It is
clean in DRC and LVS (`signoff/lna_diff_core.toml`). Its extraction gives
16.7 fF from drain to source in each half, and the worst difference between
the halves is 0.0003 of its allowance of 2% or 1 fF, in the run of section
3. The datasheet's section 12.5 gives its A against B capacitance table.

![Drawn differential core](doc/lna_diff_core_layout.png)

## 5 Power-down mode

Both versions have one enable pin, `en`, high for on. One inverter of two
kit transistors in the core (`lna_enable`) makes its complement. With `en`
low and the reference sink off, three switches open every DC path of the
amplifier from VDD:

| Switch | Block        | Device                   | Off state                                    | Size and reason                                     |
|--------|--------------|--------------------------|----------------------------------------------|-----------------------------------------------------|
| XMpu   | lna_bias, lna_diff_bias | pfet_01v8 2/0.15 um, gate on en | pulls the mirror's gate node `iref` to VDD, so no sink or leakage at `iref` is copied | under 50 mV with 20 uA through it, a hand estimate |
| XMpd   | lna_bias, lna_diff_bias | nfet_01v8 1/0.15 um, gate on enb | holds vb, and vg through the feed, at vss | only discharges vb's capacitor, so the smallest device |
| XMfoot | lna_cas_bias | nfet_01v8 40/0.15 um, 8 fingers, gate on en | opens the foot of the cascode divider | about 30 ohm at ss_hot by hand estimate, under 1% of a divider unit |

A sink left on at `iref` while `en` is low is not copied into the stack, but
it draws its whole current from VDD through XMpu, so the off current then
fails its 1 uA row. The reference sink is therefore switched off with `en`
(design review, DR48).

In the off state vcas rises to VDD, M2 stays on with its gate and drain at
VDD, and each island sits near VDD less a threshold (design review, DR45).
Every bench but `off` and `wake` drives `en` high through 1 kohm. The
switches and the inverter are drawn in both cores, and `en` is labelled on
metal2; both cores are clean in DRC and LVS, and the benches run their
extractions.

The `off` bench (`off_diff` for the differential version) holds `en` low
from power-up, with the reference sink off and the bench's 10 Mohm at
`iref` left in, and takes the mean of the supply current over the last
100 ns of a 20 us transient. It runs 20 us, not 1 us, so that a node held
only by the 10 Mohm, such as `iref` without its pull-up, has stopped moving:
in the CI run's `off` and `off_diff` runs on the extraction, the mean from
0.9 to 1 us is 2.8 to 8.3% above the figure at 20 us (0.170 to 0.207 uA over
the four corners and both versions), and the row
`off_current_settled` holds the change from the mean over 9.9 to 10 us to
that over 19.9 to 20 us to 1% (0.26% at most in the run below). The `wake` bench (`wake_diff`) starts from the off
state with the supply up, raises `en` and the 20 uA sink at 20 ns with a
-40 dBm tone at 2.44 GHz, and gives the time from `en` rising until the
tone's transducer gain stays within 0.5 dB of its settled value. It also
gives the largest voltage across any two terminals of the stack's devices
while `en` switches, over the corner's VDD, with each terminal averaged over
one tone cycle, and the drain's ripple 50 ns after `en` falls.

The following table comes from the `off`, `wake`, `off_diff` and
`wake_diff` benches of the clean-clone CI run of commit 3aaad55 (section 2),
on the extracted cores.

| Corner  | Off current, single-ended (uA) | Off current, differential (uA) | Wake-up, single-ended (us) | Wake-up, differential (us) | Terminal over VDD, single-ended | Terminal over VDD, differential |
|---------|-------|-------|-------|-------|---------|---------|
| tt      | 0.181 | 0.181 | 0.295 | 0.295 | 1.00011 | 1.00025 |
| ss_hot  | 0.167 | 0.169 | 0.344 | 0.352 | 1.00010 | 1.00026 |
| ss_cold | 0.163 | 0.163 | 0.352 | 0.352 | 1.00014 | 1.00034 |
| ff_cold | 0.199 | 0.199 | 0.246 | 0.238 | 1.00011 | 1.00022 |
| Row     | at most 1 (own) | at most 1 (own) | at most 1 (own) | at most 1 (own) | at most 1 (own) | at most 1 (own) |

The off figures hold with the reference sink switched off with `en`, as in
the `off` benches. The off current is then almost all the bench's 10 Mohm
at `iref` through the pull-up (design review, DR46). The terminal row
misses by 0.2 to 0.5 mV in both versions and stands in
`signoff/pending` with its best figures: in the off state M2's gate and
drain sit at exactly the chip's supply, so the row has no margin, and the
edge of `en` lifts vcas a fraction of a millivolt through the open
divider's foot. Three attempts to hold it (a capacitor at the foot, a
slower `en`, both) are in `doc/design_failures.rst`, section 38. The
planted fault `iref_pull_up_left_out.patch` takes XMpu out of both the
schematic and the drawing, so LVS still matches; with `en` low the mirror
then copies the current drawn from `iref` by the 10 Mohm into the replica,
and the `off_current` row catches it (section 2).

## 6 Third-order intercept

`make iip3` runs each amplifier's two-tone bench on its extracted core at
the four corners, tones at 2.43 and 2.45 GHz stepped in level, products at
2.41 and 2.47 GHz, and fits lines of slope 1 and 3 (`doc/iip3.rst`). The
following figures come from its run on commit 223367d, outside CI, and a
second run on a fresh clone of commit 3aaad55 (16 min on 8 cores) gave the
same figures. The specification sets no bar on the intercept.

| Amplifier    | IIP3 at tt (dBm) | Lowest IIP3 (dBm) | OIP3 at tt (dBm) |
|--------------|------------------|-------------------|------------------|
| single-ended | -0.46            | -2.77 (ss_cold)   | 14.00            |
| differential | -1.06            | -2.24 (ss_cold)   | 15.96            |

## 7 Use

The tools needed are ngspice 45, Magic, Netgen, KLayout, xschem, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the
sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is
signed off.

Two commands do all the work on a fresh machine:

```
make          # both cores drawn, then both amplifiers' main benches at tt, with their figures
make check    # what CI runs: layout, extraction, tests, signoff run on each configuration, then signoff/pending
```

`make` runs each amplifier's benches in one `signoff sim` call on all the
machine's cores (`make CORES=3` takes fewer), the two calls side by side,
and prints their logs when both have ended. On a fresh clone of commit
cb23722 it took 4 min 52 s on 8 cores, layout included. `make layout` builds both
cores' GDS into `build/layout` and their LEF abstracts into `build/lef` (also
`make lef`), whose pins are held to the ports of each core's `.subckt` line,
and `make extract` runs their LVS matches and
writes `build/extracted/lna_core.spice` and
`build/extracted/lna_diff_core.spice`. Outside CI,
`make p1db` and `make p1db_diff` run the compression sweeps at tt and record
them in `doc/p1db.rst` and `doc/p1db_diff.rst`, `make crossings` runs the
crossings into `doc/crossings.rst`, `make ground_return` runs the sp and
noise benches at the four corners from 0 to 1 nH of package return on every
pin, and on each pin alone at 0.5 and 1 nH, into `doc/ground_return.rst`,
`make common_mode_return` runs the four-port at the four corners with every
pin and each pin alone raised, into `doc/common_mode_return.rst`,
`make sizing` runs the differential sizing sweep into `doc/sizing.rst`,
`make iip3` runs both amplifiers' two-tone benches at the four corners and
records their third-order intercepts in `doc/iip3.rst`,
`make touchstone` writes one `.s2p` file a corner into `build/touchstone`,
and `make plots` draws the datasheet's plots into `doc/plots` from the last
`signoff run` of the amplifier. `.ci/run` checks that the tools are
installed, runs `make check` and prints its time.

`xschem/` holds a symbol of each extracted core (`lna_core.sym`,
`lna_diff_core.sym`), whose pins are the extracted `.subckt` line's ports in
order and whose definition is the extracted netlist in `build/extracted`, and
one schematic of each amplifier (`lna_sp.sch`, `lna_diff_sp.sch`) that places
the core with its coils, pads, ports and the package as the sp benches do.
Each schematic is an S-parameter bench at tt. `make views` (and the tests
after `make extract`) netlists both with xschem in batch through
`xschem/xschemrc`, holds the symbols' pins to the `.subckt` lines, runs the
netlists in ngspice and holds their S21 (Sdd21) at 2.44 GHz to the figure
that `signoff sim` prints for the sp (sp_diff) bench at tt, within 0.1 dB.

Every record is run by `python3 -m lenkor.runner RECORD -j CORES`, which
starts the record's `signoff sim` calls side by side on the cores given, keeps
each call's log, start time and exit status beside its run folders under
`build/RECORD`, and writes the record from them (`--write` writes it again
from the calls already run, `--list` prints the calls). A record is defined
in `lenkor/records.py` by its calls (configuration, benches, corners and
`--at` settings) and its table's columns.

## 8 Layout of the project

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| ip/        | the blocks, one subcircuit a file, and the coil values          |
| bench/     | ngspice testbenches of both amplifiers, the cores with their coils and the package |
| xschem/    | symbols of the extracted cores, the amplifiers' S-parameter schematics and the xschemrc that finds them |
| layout/    | both cores' Magic scripts, their shared painting procedures, the label step, the LEF script and the picture script |
| lenkor/    | ngspice output and netlist reading, figures, bench scripts, the small-signal model, the cascode-node bench, the records and their runner, plots, the LEF pin check |
| tests/     | pytest cases, their inputs and the planted faults in `tests/cases/` |
| signoff/   | sign-off configurations, locked limits, open items              |
| crossings/ | the configuration of the crossings, run outside CI              |
| sweeps/    | the configuration of the differential sizing sweep, run outside CI |
| intercept/ | the configurations of the two-tone benches, run outside CI      |
| doc/       | datasheet and its plots, design review, design failures, records of the crossings, the compression sweeps, the ground returns, the sizing sweep and the intercepts |
