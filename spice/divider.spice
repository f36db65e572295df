.subckt div_dff2_fast a b clk qn vdd vss
* clocked pull-up, nand pull-down
xp10 pu a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 pu b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c x clk pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10 x a s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first two cells set fmax at ss
xn11 s1 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2x y x e2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2c e2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* n latch
xp3 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3y qn y e3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3c e3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt div_dff3_fast a b c clk qn vdd vss
* clocked pull-up, nand pull-down
xp10 pu a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 pu b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12 pu c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c x clk pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10 x a s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first two cells set fmax at ss
xn11 s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn12 s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2x y x e2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2c e2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* n latch
xp3 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3y qn y e3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3c e3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt div_inv_fast a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next cell clock or fb
.ends

.subckt div_cell_fast fin mi p fo mo vdd vss
xstate qan qbn fin qan vdd vss div_dff2_fast
xswallow fo mi p fin qbn vdd vss div_dff3_fast
xmod mi qan qbn fin mon vdd vss div_dff3_fast
xfo qan fo vdd vss div_inv_fast
xmo mon mo vdd vss div_inv_fast
.ends

.subckt div_dff2_slow a b clk qn vdd vss
* clocked pull-up, nand pull-down
xp10 pu a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 pu b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c x clk pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10 x a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x length against leakage at 105 C
xn11 s1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2x y x e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c e2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n latch
xp3 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3y qn y e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3c e3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt div_dff3_slow a b c clk qn vdd vss
* clocked pull-up, nand pull-down
xp10 pu a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 pu b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12 pu c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c x clk pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10 x a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x length against leakage at 105 C
xn11 s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn12 s2 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharged stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2x y x e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c e2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n latch
xp3 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3y qn y e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3c e3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt div_inv_slow a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2x length against leakage
.ends

.subckt div_cell_slow fin mi p fo mo vdd vss
xstate qan qbn fin qan vdd vss div_dff2_slow
xswallow fo mi p fin qbn vdd vss div_dff3_slow
xmod mi qan qbn fin mon vdd vss div_dff3_slow
xfo qan fo vdd vss div_inv_slow
xmo mon mo vdd vss div_inv_slow
.ends

.subckt divider clk ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd vss
* clock input and buffer
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed, the unused phases carry the same dummy
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp cell_clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp clock for the first cell
xbufn cell_clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2/3 cells, first to last
xcell0 cell_clk mod1 ratio0 f0 fb vdd vss div_cell_fast
xcell1 f0 mod2 ratio1 f1 mod1 vdd vss div_cell_fast
xcell2 f1 mod_ext ratio2 f2 mod2 vdd vss div_cell_slow
xcell3 f2 vdd ratio3 f3 mod3 vdd vss div_cell_slow

* range extension, cell 2 ends the chain when ratio4 is low
xmod3n mod3 mod3n vdd vss div_inv_slow
xextpa mod_ext mod3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextpb mod_ext ratio4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextna mod_ext mod3n ext_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextnb ext_s ratio4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cwire_cell_clk cell_clk vss 2f
cwire_f0 f0 vss 1f
cwire_f1 f1 vss 1f
cwire_f2 f2 vss 1f
cwire_mod1 mod1 vss 1f
cwire_mod2 mod2 vss 1f
cwire_mod_ext mod_ext vss 1f
cwire_fb fb vss 3f
.ends divider
