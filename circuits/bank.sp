* ----------------------------------------------------------------------------
* bank.sp    Unary switched MIM capacitor bank, 16 units
* ----------------------------------------------------------------------------

.subckt bank tp tn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ vpb vss

* Every unit is a MIM pair with an LVT switch between the inner plates. The
* resistors pull the inner plates to the inverted code, whose high level is
* vpb, so an off switch sits with its junctions reverse biased and adds
* little capacitance. vpb is the source and well of the drivers' pfets and
* is set outside the cell. Both MIMs have their bottom plates on the inner
* nodes, so the plates' substrate capacitance is switched with the unit.

* ----------------------------------------------------------------------------
* units, b0 first in the thermometer code
* ----------------------------------------------------------------------------

* unit 0
xc0a   tp    a0    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc0b   tn    c0    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs0    a0    b0    c0    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr0a   a0    bb0   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr0b   c0    bb0   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn0    bb0   b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp0    bb0   b0    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 1
xc1a   tp    a1    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc1b   tn    c1    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs1    a1    b1    c1    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr1a   a1    bb1   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr1b   c1    bb1   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn1    bb1   b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp1    bb1   b1    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 2
xc2a   tp    a2    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc2b   tn    c2    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs2    a2    b2    c2    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr2a   a2    bb2   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr2b   c2    bb2   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn2    bb2   b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp2    bb2   b2    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 3
xc3a   tp    a3    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc3b   tn    c3    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs3    a3    b3    c3    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr3a   a3    bb3   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr3b   c3    bb3   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn3    bb3   b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp3    bb3   b3    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 4
xc4a   tp    a4    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc4b   tn    c4    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs4    a4    b4    c4    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr4a   a4    bb4   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr4b   c4    bb4   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn4    bb4   b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp4    bb4   b4    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 5
xc5a   tp    a5    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc5b   tn    c5    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs5    a5    b5    c5    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr5a   a5    bb5   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr5b   c5    bb5   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn5    bb5   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp5    bb5   b5    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 6
xc6a   tp    a6    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc6b   tn    c6    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs6    a6    b6    c6    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr6a   a6    bb6   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr6b   c6    bb6   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn6    bb6   b6    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp6    bb6   b6    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 7
xc7a   tp    a7    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc7b   tn    c7    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs7    a7    b7    c7    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr7a   a7    bb7   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr7b   c7    bb7   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn7    bb7   b7    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp7    bb7   b7    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 8
xc8a   tp    a8    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc8b   tn    c8    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs8    a8    b8    c8    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr8a   a8    bb8   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr8b   c8    bb8   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn8    bb8   b8    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp8    bb8   b8    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 9
xc9a   tp    a9    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc9b   tn    c9    sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs9    a9    b9    c9    vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr9a   a9    bb9   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr9b   c9    bb9   vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn9    bb9   b9    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp9    bb9   b9    vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 10
xc10a  tp    a10   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc10b  tn    c10   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs10   a10   b10   c10   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr10a  a10   bb10  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr10b  c10   bb10  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn10   bb10  b10   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp10   bb10  b10   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 11
xc11a  tp    a11   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc11b  tn    c11   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs11   a11   b11   c11   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr11a  a11   bb11  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr11b  c11   bb11  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn11   bb11  b11   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp11   bb11  b11   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 12
xc12a  tp    a12   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc12b  tn    c12   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs12   a12   b12   c12   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr12a  a12   bb12  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr12b  c12   bb12  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn12   bb12  b12   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp12   bb12  b12   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 13
xc13a  tp    a13   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc13b  tn    c13   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs13   a13   b13   c13   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr13a  a13   bb13  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr13b  c13   bb13  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn13   bb13  b13   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp13   bb13  b13   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 14
xc14a  tp    a14   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc14b  tn    c14   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs14   a14   b14   c14   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr14a  a14   bb14  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr14b  c14   bb14  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn14   bb14  b14   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp14   bb14  b14   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* unit 15
xc15a  tp    a15   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xc15b  tn    c15   sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85 m=1
xs15   a15   b15   c15   vss  sky130_fd_pr__nfet_01v8_lvt w=22    l=0.15  nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
xr15a  a15   bb15  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xr15b  c15   bb15  vss   sky130_fd_pr__res_high_po w=0.35 l=40
xn15   bb15  b15   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp15   bb15  b15   vpb   vpb  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends bank
