* ---------------------------------------------------------------------------
* cells.spice  Differential core, flat, in the extraction's naming
* ---------------------------------------------------------------------------
* The schematic written out flat as Magic and signoff name an extraction:
* devices renumbered, hierarchical nets joined by underscores, unlabelled
* islands under position names, res_high_po named by width, and the
* coupling capacitors of a drawing between the halves and to shared nets.

.subckt lna_diff_core vdd vss vss_cas vss_out vss_byp iref inp inn srcp srcn drnp drnn outp outn ctap en
X0 xhalfp_x1_x vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X1 drnp vcas xhalfp_x1_x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X2 a_10_5# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X3 drnp vcas a_10_5# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X4 a_47_58# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X5 drnp vcas a_47_58# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X6 a_84_111# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X7 drnp vcas a_84_111# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X8 a_121_164# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X9 drnp vcas a_121_164# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X10 a_158_217# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X11 drnp vcas a_158_217# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X12 a_195_270# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X13 drnp vcas a_195_270# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X14 a_232_323# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X15 drnp vcas a_232_323# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X16 a_269_376# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X17 drnp vcas a_269_376# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X18 a_306_429# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X19 drnp vcas a_306_429# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X20 a_343_482# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X21 drnp vcas a_343_482# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X22 a_380_535# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X23 drnp vcas a_380_535# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X24 a_417_588# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X25 drnp vcas a_417_588# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X26 a_454_641# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X27 drnp vcas a_454_641# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X28 a_491_694# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X29 drnp vcas a_491_694# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X30 a_528_747# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X31 drnp vcas a_528_747# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X32 a_565_800# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X33 drnp vcas a_565_800# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X34 a_602_53# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X35 drnp vcas a_602_53# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X36 a_639_106# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X37 drnp vcas a_639_106# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X38 a_676_159# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X39 drnp vcas a_676_159# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X40 a_713_212# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X41 drnp vcas a_713_212# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X42 a_750_265# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X43 drnp vcas a_750_265# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X44 a_787_318# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X45 drnp vcas a_787_318# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X46 a_824_371# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X47 drnp vcas a_824_371# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X48 a_861_424# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X49 drnp vcas a_861_424# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X50 a_898_477# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X51 drnp vcas a_898_477# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X52 a_35_530# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X53 drnp vcas a_35_530# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X54 a_72_583# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X55 drnp vcas a_72_583# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X56 a_109_636# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X57 drnp vcas a_109_636# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X58 a_146_689# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X59 drnp vcas a_146_689# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X60 a_183_742# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X61 drnp vcas a_183_742# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X62 a_220_795# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X63 drnp vcas a_220_795# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X64 a_257_48# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X65 drnp vcas a_257_48# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X66 a_294_101# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X67 drnp vcas a_294_101# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X68 a_331_154# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X69 drnp vcas a_331_154# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X70 a_368_207# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X71 drnp vcas a_368_207# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X72 a_405_260# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X73 drnp vcas a_405_260# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X74 a_442_313# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X75 drnp vcas a_442_313# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X76 a_479_366# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X77 drnp vcas a_479_366# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X78 a_516_419# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X79 drnp vcas a_516_419# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X80 a_553_472# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X81 drnp vcas a_553_472# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X82 a_590_525# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X83 drnp vcas a_590_525# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X84 a_627_578# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X85 drnp vcas a_627_578# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X86 a_664_631# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X87 drnp vcas a_664_631# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X88 a_701_684# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X89 drnp vcas a_701_684# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X90 a_738_737# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X91 drnp vcas a_738_737# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X92 a_775_790# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X93 drnp vcas a_775_790# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X94 a_812_43# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X95 drnp vcas a_812_43# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X96 a_849_96# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X97 drnp vcas a_849_96# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X98 a_886_149# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X99 drnp vcas a_886_149# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X100 a_23_202# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X101 drnp vcas a_23_202# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X102 a_60_255# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X103 drnp vcas a_60_255# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X104 a_97_308# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X105 drnp vcas a_97_308# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X106 a_134_361# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X107 drnp vcas a_134_361# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X108 a_171_414# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X109 drnp vcas a_171_414# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X110 a_208_467# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X111 drnp vcas a_208_467# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X112 a_245_520# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X113 drnp vcas a_245_520# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X114 a_282_573# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X115 drnp vcas a_282_573# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X116 a_319_626# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X117 drnp vcas a_319_626# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X118 a_356_679# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X119 drnp vcas a_356_679# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X120 a_393_732# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X121 drnp vcas a_393_732# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X122 a_430_785# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X123 drnp vcas a_430_785# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X124 a_467_38# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X125 drnp vcas a_467_38# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X126 a_504_91# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X127 drnp vcas a_504_91# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X128 a_541_144# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X129 drnp vcas a_541_144# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X130 a_578_197# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X131 drnp vcas a_578_197# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X132 a_615_250# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X133 drnp vcas a_615_250# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X134 a_652_303# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X135 drnp vcas a_652_303# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X136 a_689_356# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X137 drnp vcas a_689_356# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X138 a_726_409# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X139 drnp vcas a_726_409# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X140 a_763_462# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X141 drnp vcas a_763_462# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X142 a_800_515# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X143 drnp vcas a_800_515# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X144 a_837_568# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X145 drnp vcas a_837_568# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X146 a_874_621# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X147 drnp vcas a_874_621# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X148 a_11_674# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X149 drnp vcas a_11_674# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X150 a_48_727# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X151 drnp vcas a_48_727# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X152 a_85_780# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X153 drnp vcas a_85_780# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X154 a_122_33# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X155 drnp vcas a_122_33# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X156 a_159_86# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X157 drnp vcas a_159_86# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X158 a_196_139# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X159 drnp vcas a_196_139# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X160 a_233_192# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X161 drnp vcas a_233_192# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X162 a_270_245# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X163 drnp vcas a_270_245# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X164 a_307_298# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X165 drnp vcas a_307_298# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X166 a_344_351# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X167 drnp vcas a_344_351# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X168 a_381_404# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X169 drnp vcas a_381_404# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X170 a_418_457# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X171 drnp vcas a_418_457# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X172 a_455_510# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X173 drnp vcas a_455_510# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X174 a_492_563# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X175 drnp vcas a_492_563# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X176 a_529_616# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X177 drnp vcas a_529_616# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X178 a_566_669# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X179 drnp vcas a_566_669# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X180 a_603_722# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X181 drnp vcas a_603_722# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X182 a_640_775# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X183 drnp vcas a_640_775# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X184 a_677_28# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X185 drnp vcas a_677_28# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X186 a_714_81# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X187 drnp vcas a_714_81# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X188 a_751_134# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X189 drnp vcas a_751_134# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X190 a_788_187# vgp srcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X191 drnp vcas a_788_187# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X192 xhalfn_x1_x vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X193 drnn vcas xhalfn_x1_x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X194 a_825_240# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X195 drnn vcas a_825_240# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X196 a_862_293# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X197 drnn vcas a_862_293# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X198 a_899_346# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X199 drnn vcas a_899_346# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X200 a_36_399# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X201 drnn vcas a_36_399# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X202 a_73_452# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X203 drnn vcas a_73_452# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X204 a_110_505# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X205 drnn vcas a_110_505# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X206 a_147_558# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X207 drnn vcas a_147_558# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X208 a_184_611# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X209 drnn vcas a_184_611# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X210 a_221_664# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X211 drnn vcas a_221_664# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X212 a_258_717# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X213 drnn vcas a_258_717# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X214 a_295_770# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X215 drnn vcas a_295_770# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X216 a_332_23# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X217 drnn vcas a_332_23# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X218 a_369_76# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X219 drnn vcas a_369_76# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X220 a_406_129# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X221 drnn vcas a_406_129# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X222 a_443_182# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X223 drnn vcas a_443_182# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X224 a_480_235# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X225 drnn vcas a_480_235# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X226 a_517_288# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X227 drnn vcas a_517_288# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X228 a_554_341# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X229 drnn vcas a_554_341# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X230 a_591_394# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X231 drnn vcas a_591_394# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X232 a_628_447# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X233 drnn vcas a_628_447# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X234 a_665_500# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X235 drnn vcas a_665_500# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X236 a_702_553# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X237 drnn vcas a_702_553# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X238 a_739_606# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X239 drnn vcas a_739_606# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X240 a_776_659# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X241 drnn vcas a_776_659# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X242 a_813_712# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X243 drnn vcas a_813_712# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X244 a_850_765# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X245 drnn vcas a_850_765# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X246 a_887_18# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X247 drnn vcas a_887_18# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X248 a_24_71# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X249 drnn vcas a_24_71# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X250 a_61_124# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X251 drnn vcas a_61_124# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X252 a_98_177# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X253 drnn vcas a_98_177# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X254 a_135_230# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X255 drnn vcas a_135_230# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X256 a_172_283# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X257 drnn vcas a_172_283# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X258 a_209_336# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X259 drnn vcas a_209_336# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X260 a_246_389# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X261 drnn vcas a_246_389# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X262 a_283_442# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X263 drnn vcas a_283_442# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X264 a_320_495# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X265 drnn vcas a_320_495# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X266 a_357_548# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X267 drnn vcas a_357_548# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X268 a_394_601# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X269 drnn vcas a_394_601# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X270 a_431_654# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X271 drnn vcas a_431_654# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X272 a_468_707# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X273 drnn vcas a_468_707# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X274 a_505_760# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X275 drnn vcas a_505_760# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X276 a_542_13# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X277 drnn vcas a_542_13# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X278 a_579_66# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X279 drnn vcas a_579_66# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X280 a_616_119# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X281 drnn vcas a_616_119# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X282 a_653_172# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X283 drnn vcas a_653_172# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X284 a_690_225# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X285 drnn vcas a_690_225# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X286 a_727_278# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X287 drnn vcas a_727_278# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X288 a_764_331# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X289 drnn vcas a_764_331# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X290 a_801_384# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X291 drnn vcas a_801_384# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X292 a_838_437# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X293 drnn vcas a_838_437# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X294 a_875_490# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X295 drnn vcas a_875_490# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X296 a_12_543# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X297 drnn vcas a_12_543# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X298 a_49_596# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X299 drnn vcas a_49_596# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X300 a_86_649# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X301 drnn vcas a_86_649# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X302 a_123_702# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X303 drnn vcas a_123_702# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X304 a_160_755# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X305 drnn vcas a_160_755# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X306 a_197_8# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X307 drnn vcas a_197_8# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X308 a_234_61# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X309 drnn vcas a_234_61# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X310 a_271_114# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X311 drnn vcas a_271_114# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X312 a_308_167# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X313 drnn vcas a_308_167# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X314 a_345_220# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X315 drnn vcas a_345_220# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X316 a_382_273# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X317 drnn vcas a_382_273# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X318 a_419_326# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X319 drnn vcas a_419_326# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X320 a_456_379# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X321 drnn vcas a_456_379# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X322 a_493_432# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X323 drnn vcas a_493_432# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X324 a_530_485# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X325 drnn vcas a_530_485# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X326 a_567_538# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X327 drnn vcas a_567_538# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X328 a_604_591# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X329 drnn vcas a_604_591# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X330 a_641_644# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X331 drnn vcas a_641_644# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X332 a_678_697# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X333 drnn vcas a_678_697# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X334 a_715_750# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X335 drnn vcas a_715_750# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X336 a_752_803# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X337 drnn vcas a_752_803# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X338 a_789_56# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X339 drnn vcas a_789_56# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X340 a_826_109# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X341 drnn vcas a_826_109# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X342 a_863_162# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X343 drnn vcas a_863_162# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X344 a_900_215# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X345 drnn vcas a_900_215# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X346 a_37_268# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X347 drnn vcas a_37_268# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X348 a_74_321# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X349 drnn vcas a_74_321# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X350 a_111_374# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X351 drnn vcas a_111_374# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X352 a_148_427# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X353 drnn vcas a_148_427# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X354 a_185_480# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X355 drnn vcas a_185_480# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X356 a_222_533# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X357 drnn vcas a_222_533# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X358 a_259_586# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X359 drnn vcas a_259_586# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X360 a_296_639# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X361 drnn vcas a_296_639# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X362 a_333_692# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X363 drnn vcas a_333_692# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X364 a_370_745# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X365 drnn vcas a_370_745# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X366 a_407_798# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X367 drnn vcas a_407_798# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X368 a_444_51# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X369 drnn vcas a_444_51# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X370 a_481_104# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X371 drnn vcas a_481_104# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X372 a_518_157# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X373 drnn vcas a_518_157# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X374 a_555_210# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X375 drnn vcas a_555_210# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X376 a_592_263# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X377 drnn vcas a_592_263# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X378 a_629_316# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X379 drnn vcas a_629_316# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X380 a_666_369# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X381 drnn vcas a_666_369# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X382 a_703_422# vgn srcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X383 drnn vcas a_703_422# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X384 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
X385 vb iref vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=1 nf=42 ad=30.45 as=31.9 pd=222.18 ps=232.76
X386 xbias_xrep1_x vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X387 vb vcas xbias_xrep1_x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X388 a_740_475# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X389 vb vcas a_740_475# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X390 a_777_528# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X391 vb vcas a_777_528# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X392 a_814_581# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X393 vb vcas a_814_581# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X394 a_851_634# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X395 vb vcas a_851_634# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X396 a_888_687# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X397 vb vcas a_888_687# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X398 a_25_740# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X399 vb vcas a_25_740# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X400 a_62_793# vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.2625 as=0.35 pd=2.71 ps=2.78
X401 vb vcas a_62_793# vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.2625 pd=2.78 ps=2.71
X402 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
X403 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
X404 vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=18.6
X405 vcas xcas_nlow1 vss sky130_fd_pr__res_high_po_1p41 l=18.6
X406 xcas_nlow1 xcas_nlow2 vss sky130_fd_pr__res_high_po_1p41 l=18.6
X407 xcas_nlow2 xcas_nfoot vss sky130_fd_pr__res_high_po_1p41 l=18.6
X408 xcas_ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X409 xcas_ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X410 xcas_ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X411 vcas xcas_ndec vss sky130_fd_pr__res_high_po_5p73 l=0.51
X412 vcas xcas_ndec vss sky130_fd_pr__res_high_po_5p73 l=0.51
X413 vb vgp vss sky130_fd_pr__res_high_po_0p69 l=31
X414 vb vgn vss sky130_fd_pr__res_high_po_0p69 l=31
X415 vgp inp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X416 vgp inp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X417 vgn inn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X418 vgn inn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
X419 drnp outp sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
X420 drnn outn sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
X421 outp vss_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X422 outn vss_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
X423 drnp snp vss sky130_fd_pr__res_high_po_1p41 l=1
X424 snp vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
X425 drnn snn vss sky130_fd_pr__res_high_po_1p41 l=1
X426 snn vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
X427 vdd ctap vss sky130_fd_pr__res_high_po_5p73 l=0.83
X428 vdd ctap vss sky130_fd_pr__res_high_po_5p73 l=0.83
X429 ctap vdd sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
X430 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X431 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X432 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X433 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X434 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X435 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X436 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X437 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X438 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X439 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X440 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X441 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X442 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X443 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X444 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X445 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X446 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X447 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X448 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X449 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X450 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X451 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X452 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X453 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X454 nbyp vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X455 vss vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X456 vss vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X457 vss vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X458 vss vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X459 vss vss_byp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X460 iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X461 vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X462 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X463 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X464 xcas_nfoot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X465 vss en xcas_nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X466 xcas_nfoot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X467 vss en xcas_nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X468 xcas_nfoot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X469 vss en xcas_nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X470 xcas_nfoot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
X471 vss en xcas_nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
C0 vgp vcas 51f
C1 vgp vss 34f
C2 vgp srcp 13f
C3 vgp drnp 4f
C4 drnp srcp 25f
C5 drnp vcas 16f
C6 drnp vss 11f
C7 srcp vcas 19f
C8 srcp vss 12f
C9 inp vss 38f
C10 outp vss 18f
C11 vgn vcas 51f
C12 vgn vss 34f
C13 vgn srcn 13f
C14 vgn drnn 4f
C15 drnn srcn 25f
C16 drnn vcas 16f
C17 drnn vss 11f
C18 srcn vcas 19f
C19 srcn vss 12f
C20 inn vss 38f
C21 outn vss 18f
C22 vcas vss 40f
C23 vb vss 116f
C24 nbyp vss 179f
C25 vdd vss 165f
C26 vgp vgn 2.1f
C27 drnp drnn 0.8f
C28 vgp drnn 0.3f
C29 vgn drnp 0.3f
C30 srcp xhalfn_x1_x 0.1f
C31 srcn xhalfp_x1_x 0.1f
C32 xhalfp_x1_x vss 0.4f
C33 xhalfn_x1_x vss 0.4f
C34 vgp xbias_xrep1_x 0.2f
C35 vgn xbias_xrep1_x 0.2f
C36 outp vcas 1.2f
C37 outn vcas 1.2f
.ends lna_diff_core
