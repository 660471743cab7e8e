* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Controller: a fixed band code and tap instead of the RTL. cp_rst and pd_rst follow rst_n,
* then are released at trel; locked rises at tlk. Band code lcode (0..248): (lcode mod 8) cells
* at sub-band floor(lcode/8)+1, the others at floor(lcode/8), cell k's five bits band[5k+4:5k];
* tap tsel. hdet, lag_w and lead_w are read by
* nothing, and neither is over (the fixed controller has no lock detector and no tap tracking).
.subckt ctrl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 cp_rst pd_rst locked lol vdd vss
+ params: lcode=0 tsel=0 trel=3n tlk=60n
Bcr cp_rst vss V = v(vdd,vss)*(1 - (time > {trel})*(v(rst_n,vss) > 0.5*v(vdd,vss)))
Bpr pd_rst vss V = v(cp_rst,vss)
Blk locked vss V = v(vdd,vss)*(time > {tlk})
Blol lol vss V = 0
Bb0 band0 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb1 band1 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb2 band2 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb3 band3 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb4 band4 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((0) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb5 band5 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb6 band6 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb7 band7 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb8 band8 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb9 band9 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((1) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb10 band10 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb11 band11 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb12 band12 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb13 band13 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb14 band14 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((2) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb15 band15 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb16 band16 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb17 band17 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb18 band18 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb19 band19 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((3) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb20 band20 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb21 band21 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb22 band22 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb23 band23 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb24 band24 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((4) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb25 band25 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb26 band26 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb27 band27 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb28 band28 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb29 band29 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((5) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb30 band30 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb31 band31 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb32 band32 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb33 band33 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb34 band34 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((6) < ({lcode} - 8*floor({lcode}/8))))/32))
Bb35 band35 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/1) - 2*floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/2))
Bb36 band36 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/2) - 2*floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/4))
Bb37 band37 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/4) - 2*floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/8))
Bb38 band38 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/8) - 2*floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/16))
Bb39 band39 vss V = v(vdd,vss)*(floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/16) - 2*floor((floor({lcode}/8) + ((7) < ({lcode} - 8*floor({lcode}/8))))/32))
Bs0 s0 vss V = v(vdd,vss)*(floor({tsel}/1) - 2*floor({tsel}/2))
Bs1 s1 vss V = v(vdd,vss)*(floor({tsel}/2) - 2*floor({tsel}/4))
Bs2 s2 vss V = v(vdd,vss)*(floor({tsel}/4) - 2*floor({tsel}/8))
.ends ctrl
