* acq_bank: 64 unit swcap cells, thermometer; a bit at 1 adds 0.83 fF a side (2.5 MHz).
.subckt acq_bank vdd vss tp tn a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19
+ a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43
+ a44 a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63
X0 tp tn a0 vdd vss swcap
X1 tp tn a1 vdd vss swcap
X2 tp tn a2 vdd vss swcap
X3 tp tn a3 vdd vss swcap
X4 tp tn a4 vdd vss swcap
X5 tp tn a5 vdd vss swcap
X6 tp tn a6 vdd vss swcap
X7 tp tn a7 vdd vss swcap
X8 tp tn a8 vdd vss swcap
X9 tp tn a9 vdd vss swcap
X10 tp tn a10 vdd vss swcap
X11 tp tn a11 vdd vss swcap
X12 tp tn a12 vdd vss swcap
X13 tp tn a13 vdd vss swcap
X14 tp tn a14 vdd vss swcap
X15 tp tn a15 vdd vss swcap
X16 tp tn a16 vdd vss swcap
X17 tp tn a17 vdd vss swcap
X18 tp tn a18 vdd vss swcap
X19 tp tn a19 vdd vss swcap
X20 tp tn a20 vdd vss swcap
X21 tp tn a21 vdd vss swcap
X22 tp tn a22 vdd vss swcap
X23 tp tn a23 vdd vss swcap
X24 tp tn a24 vdd vss swcap
X25 tp tn a25 vdd vss swcap
X26 tp tn a26 vdd vss swcap
X27 tp tn a27 vdd vss swcap
X28 tp tn a28 vdd vss swcap
X29 tp tn a29 vdd vss swcap
X30 tp tn a30 vdd vss swcap
X31 tp tn a31 vdd vss swcap
X32 tp tn a32 vdd vss swcap
X33 tp tn a33 vdd vss swcap
X34 tp tn a34 vdd vss swcap
X35 tp tn a35 vdd vss swcap
X36 tp tn a36 vdd vss swcap
X37 tp tn a37 vdd vss swcap
X38 tp tn a38 vdd vss swcap
X39 tp tn a39 vdd vss swcap
X40 tp tn a40 vdd vss swcap
X41 tp tn a41 vdd vss swcap
X42 tp tn a42 vdd vss swcap
X43 tp tn a43 vdd vss swcap
X44 tp tn a44 vdd vss swcap
X45 tp tn a45 vdd vss swcap
X46 tp tn a46 vdd vss swcap
X47 tp tn a47 vdd vss swcap
X48 tp tn a48 vdd vss swcap
X49 tp tn a49 vdd vss swcap
X50 tp tn a50 vdd vss swcap
X51 tp tn a51 vdd vss swcap
X52 tp tn a52 vdd vss swcap
X53 tp tn a53 vdd vss swcap
X54 tp tn a54 vdd vss swcap
X55 tp tn a55 vdd vss swcap
X56 tp tn a56 vdd vss swcap
X57 tp tn a57 vdd vss swcap
X58 tp tn a58 vdd vss swcap
X59 tp tn a59 vdd vss swcap
X60 tp tn a60 vdd vss swcap
X61 tp tn a61 vdd vss swcap
X62 tp tn a62 vdd vss swcap
X63 tp tn a63 vdd vss swcap
.ends acq_bank
