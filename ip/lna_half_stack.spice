* ---------------------------------------------------------------------------
* lna_half_stack.spice  One half of the differential stack, 96 pairs
* ---------------------------------------------------------------------------
* Written out pair by pair, as the single-ended stack: each pair has its own
* island and draws its own mismatch.

.subckt lna_half_stack g1 s1 vcas d2 vss
x1 g1 s1 vcas d2 vss lna_pair
x2 g1 s1 vcas d2 vss lna_pair
x3 g1 s1 vcas d2 vss lna_pair
x4 g1 s1 vcas d2 vss lna_pair
x5 g1 s1 vcas d2 vss lna_pair
x6 g1 s1 vcas d2 vss lna_pair
x7 g1 s1 vcas d2 vss lna_pair
x8 g1 s1 vcas d2 vss lna_pair
x9 g1 s1 vcas d2 vss lna_pair
x10 g1 s1 vcas d2 vss lna_pair
x11 g1 s1 vcas d2 vss lna_pair
x12 g1 s1 vcas d2 vss lna_pair
x13 g1 s1 vcas d2 vss lna_pair
x14 g1 s1 vcas d2 vss lna_pair
x15 g1 s1 vcas d2 vss lna_pair
x16 g1 s1 vcas d2 vss lna_pair
x17 g1 s1 vcas d2 vss lna_pair
x18 g1 s1 vcas d2 vss lna_pair
x19 g1 s1 vcas d2 vss lna_pair
x20 g1 s1 vcas d2 vss lna_pair
x21 g1 s1 vcas d2 vss lna_pair
x22 g1 s1 vcas d2 vss lna_pair
x23 g1 s1 vcas d2 vss lna_pair
x24 g1 s1 vcas d2 vss lna_pair
x25 g1 s1 vcas d2 vss lna_pair
x26 g1 s1 vcas d2 vss lna_pair
x27 g1 s1 vcas d2 vss lna_pair
x28 g1 s1 vcas d2 vss lna_pair
x29 g1 s1 vcas d2 vss lna_pair
x30 g1 s1 vcas d2 vss lna_pair
x31 g1 s1 vcas d2 vss lna_pair
x32 g1 s1 vcas d2 vss lna_pair
x33 g1 s1 vcas d2 vss lna_pair
x34 g1 s1 vcas d2 vss lna_pair
x35 g1 s1 vcas d2 vss lna_pair
x36 g1 s1 vcas d2 vss lna_pair
x37 g1 s1 vcas d2 vss lna_pair
x38 g1 s1 vcas d2 vss lna_pair
x39 g1 s1 vcas d2 vss lna_pair
x40 g1 s1 vcas d2 vss lna_pair
x41 g1 s1 vcas d2 vss lna_pair
x42 g1 s1 vcas d2 vss lna_pair
x43 g1 s1 vcas d2 vss lna_pair
x44 g1 s1 vcas d2 vss lna_pair
x45 g1 s1 vcas d2 vss lna_pair
x46 g1 s1 vcas d2 vss lna_pair
x47 g1 s1 vcas d2 vss lna_pair
x48 g1 s1 vcas d2 vss lna_pair
x49 g1 s1 vcas d2 vss lna_pair
x50 g1 s1 vcas d2 vss lna_pair
x51 g1 s1 vcas d2 vss lna_pair
x52 g1 s1 vcas d2 vss lna_pair
x53 g1 s1 vcas d2 vss lna_pair
x54 g1 s1 vcas d2 vss lna_pair
x55 g1 s1 vcas d2 vss lna_pair
x56 g1 s1 vcas d2 vss lna_pair
x57 g1 s1 vcas d2 vss lna_pair
x58 g1 s1 vcas d2 vss lna_pair
x59 g1 s1 vcas d2 vss lna_pair
x60 g1 s1 vcas d2 vss lna_pair
x61 g1 s1 vcas d2 vss lna_pair
x62 g1 s1 vcas d2 vss lna_pair
x63 g1 s1 vcas d2 vss lna_pair
x64 g1 s1 vcas d2 vss lna_pair
x65 g1 s1 vcas d2 vss lna_pair
x66 g1 s1 vcas d2 vss lna_pair
x67 g1 s1 vcas d2 vss lna_pair
x68 g1 s1 vcas d2 vss lna_pair
x69 g1 s1 vcas d2 vss lna_pair
x70 g1 s1 vcas d2 vss lna_pair
x71 g1 s1 vcas d2 vss lna_pair
x72 g1 s1 vcas d2 vss lna_pair
x73 g1 s1 vcas d2 vss lna_pair
x74 g1 s1 vcas d2 vss lna_pair
x75 g1 s1 vcas d2 vss lna_pair
x76 g1 s1 vcas d2 vss lna_pair
x77 g1 s1 vcas d2 vss lna_pair
x78 g1 s1 vcas d2 vss lna_pair
x79 g1 s1 vcas d2 vss lna_pair
x80 g1 s1 vcas d2 vss lna_pair
x81 g1 s1 vcas d2 vss lna_pair
x82 g1 s1 vcas d2 vss lna_pair
x83 g1 s1 vcas d2 vss lna_pair
x84 g1 s1 vcas d2 vss lna_pair
x85 g1 s1 vcas d2 vss lna_pair
x86 g1 s1 vcas d2 vss lna_pair
x87 g1 s1 vcas d2 vss lna_pair
x88 g1 s1 vcas d2 vss lna_pair
x89 g1 s1 vcas d2 vss lna_pair
x90 g1 s1 vcas d2 vss lna_pair
x91 g1 s1 vcas d2 vss lna_pair
x92 g1 s1 vcas d2 vss lna_pair
x93 g1 s1 vcas d2 vss lna_pair
x94 g1 s1 vcas d2 vss lna_pair
x95 g1 s1 vcas d2 vss lna_pair
x96 g1 s1 vcas d2 vss lna_pair
.ends lna_half_stack
