.. ----------------------------------------------------------------------------
.. bank.rst    drawn capacitor bank
.. ----------------------------------------------------------------------------

Bank layout
===========

1 Design
--------

The bank is the one drawn block of swathclock. Its 16 units are placed
side by side along x. All a-side MIMs form one row and all c-side
MIMs a second row, and each row lies under one met4 strip that is the tank
node of that side (tp over the a-side row, tn over the c-side row), so every
unit reaches the tank through the same 1 um strap between its neighbours.
The bottom plates (met3) carry the inner nodes. Each unit's LVT switch sits
in the 5.5 um gap between the two rows, with its four fingers running along
x and met2 combs up and down to tabs on the two plates, so each inner node
reaches its switch over about 2 um. A substrate tap rail (vss) runs through
the gap.

Above the a-side row, each unit's two res_high_po bias resistors run
straight up a 2.5 um lane beside the next unit's code line. The 16 code
inverters sit in a band along the top edge, with a vss tap rail and an
n-well on vpb with its own tap rail. A met2 strap at the left end joins the
two vss rails. The coil stays a pi model outside the cell.

The layout is written by layout/bank.py (`make layout`) into
build/layout/bank.gds, which is never committed. The script reads the
unit's MIM size and the switch's width, finger count and length from
circuits/bank.sp, so a resized unit is drawn again by a rerun. The same
netlist gives a byte-identical GDS. doc/bank_layout.png is generated from
the GDS by layout/bank_png.py (`make layout-png`).

The ports are listed in the following table. Every port is labelled once
in the top cell.

=========  =====  ======================================================
port       metal  function
=========  =====  ======================================================
tp, tn     met4   tank nodes, top plates of the a-side and c-side MIMs
b0 ... b15 met2   code lines at the top edge, b_i high puts unit i in
vpb        met1   source and well of the code inverters' pfets
vss        met1   substrate taps, switch bodies, inverter nfets
=========  =====  ======================================================

2 Checks and extraction
-----------------------

signoff/bank.toml judges the layout with zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match against
circuits/bank.sp, and a capacitance-only extraction that every bench of
both configurations simulates in place of the schematic. The bank's own
row, band_overlap_drawn, comes from the bank bench (benches/bank.py), which
runs the vco bench's oscillator decks at vctrl 0.4 and 1.3 V with the
extracted bank and the schematic core, coil, bias and loads.

The wire-load estimates of the schematic (1 fF on each inner node and
10 fF on each tank node) are gone from circuits/bank.sp. The extraction's
own figures are given in the following table (signoff run
signoff/bank.toml --only drc,lvs,pex and signoff extract, outside CI, on
the layout of commit d693091). The CI run of commit 5c9b382 gave the same
area and wiring capacitance, passed drc, lvs and pex, met
band_overlap_drawn at 46.62, 39.28 and 52.95 % at tt, ss and ff, and
caught the planted fault by lvs.

====================================  =====================
figure                                value
====================================  =====================
size                                  156.44 x 60.45 um
devices matched by LVS                112, with 20 ports
wiring capacitance (bank.wiring_fF)   534.7 fF
tp, total                             84.5 fF, 9.4 fF to vss
tn, total                             83.9 fF, 10.2 fF to vss
a-side inner node                     12.12 to 12.24 fF
c-side inner node                     13.13 to 13.16 fF
====================================  =====================

The largest single term is the coupling of about 4.3 fF between a unit's
two inner nodes, which the differential swing counts twice. About 2.3 fF
of it comes from the switch's full-length met1 strips, which are kept
because removing them about doubles the switch's on-resistance.

Note that Magic counts the overlap of met4 over met3 through capm, about
4.5 fF a MIM (tp to each a-side plate and tn to each c-side plate), where
capm screens it. The extraction therefore overstates an on unit's
capacitance by about 4.5 % of its 99 fF MIM, so the extracted range lies
slightly below the drawn bank's.

3 Effect on the oscillator
--------------------------

The port vpb, which took the off plates' level out of the cell, changed no
figure: the loop bench at tt gave the same lock (4.518 ps), power
(24.83 mW), model agreement (6.78 %) and bandwidth (4.787 MHz) as the CI
run of commit 6a771ac (signoff sim, schematic, commit f42cdde).

With the extracted bank and the former fixed capacitor (20.5 x 20.5 um),
every band at ss moved down, by 1.84 % at code 0 (77 MHz), 1.28 % at code 8
and 0.87 % at code 16 at vctrl 0.85 V, so range_high at ss fell from 4.267
to 4.187 GHz. The law margin rose from 13.36 to 15.90 % and the least
overlap from 37.96 to 39.27 % (vco bench at ss, signoff sim on commit
d693091, against the schematic bank with its wire estimates on commit
f42cdde). The extraction adds nearly a fixed capacitance across the tank, so
the fixed MIM of the core was made 19.95 x 19.95 um (about 50 fF less at
ss). The moves of each band and the law margin against the schematic bank
with its wire estimates are then given in the following table (vco bench,
signoff sim on commit e0b580f).

======  ===============  ===============  ===============  ================
corner  code 0           code 8           code 16          law margin
======  ===============  ===============  ===============  ================
tt      -0.40 % (-18)    -0.05 % (-2)     +0.18 % (+6)     16.14 to 17.09 %
ss      -0.15 % (-6)     +0.12 % (+4)     +0.29 % (+10)    13.36 to 14.72 %
ff      -0.68 % (-31)    -0.24 % (-10)    +0.06 % (+2)     16.41 to 19.28 %
======  ===============  ===============  ===============  ================

Each band entry is the move of the code's frequency at vctrl 0.85 V, in
MHz in parentheses; over every code and vctrl point the moves lie within
-0.70 and +0.29 %. range_high at ss is 4.260 GHz against 4.267 GHz on the
schematic, and the least overlap is 46.6, 39.3 and 53.0 % at tt, ss and ff.

4 Planted fault
---------------

tests/faults/bank_gate_open.patch leaves out the met1 stub from b9 to the
gate of unit 9's switch, so that switch's gate floats while its inverter
and bias resistors still follow b9. signoff/bank.toml plants it with
`make layout` and expects the LVS check to fail. In the run named above it
failed with port b9 lacking one nfet_01v8_lvt gate.
