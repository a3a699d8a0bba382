* ==============================================================================
* bazora_lane.spice  -  receive lane analog path above the leaf cells
* ==============================================================================
* The leaf subcircuits come from their xschem schematics. Wire loads are
* estimates from the planned floorplan and go once the lane is drawn.

.subckt bazora_lane rxp rxn clk0 clk1 clk2 clk3 iref pd tc0 tc1 tc2 tc3 tc4 tc5
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6
+ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ clk250 vdd vss
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_en cal_swap cal_clk cal_out
+ rref rref_return

* pads and termination
xpadp    rxp    corep  vdd vss                          rx_pad
xpadn    rxn    coren  vdd vss                          rx_pad
xterm    corep  coren  ctap tc0 tc1 tc2 tc3 tc4 tc5 vdd vss  rx_term

* calibration replica and its comparator
xtermcal ctap rref rref_return cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5
+        cal_en cal_swap calp caln vdd vss              rx_termcal
xcmpcal  calp caln rref rref cal_clk cal_out cal_outb vdd vss  rx_cmp

* bias and equaliser
xbias    iref tc0 tc1 tc2 tc3 tc4 tc5 pd ictle isrc isnk vdd vss  rx_bias
xctle    corep coren ctlp ctln vcm ictle pd vdd vss      rx_ctle

* shared reference ladder
xladder  lm3 lm2 lm1 l0 lp1 lp2 lp3 vcm isrc isnk vdd vss  rx_ladder

* clock buffers
xclk     clk0 clk1 clk2 clk3 pd trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3
+        cmp0 cmp1 cmp2 cmp3 clk250 eq0 eq1 eq2 eq3 eqb0 eqb1 eqb2 eqb3 vdd vss  rx_clkbuf

* boost rail for the boosted switches
xboost   pd vbt vdd vss                                 rx_boost

* sub-ADC 0
xth0     ctlp ctln h0p h0n trk0 trkb0 eq0 eqb0 vbt vdd vss  rx_th
xcmp0_0  h0p h0n lm3 lp3 cmp0 t0_0 tb0_0 vdd vss  rx_cmp
xcmp0_1  h0p h0n lm2 lp2 cmp0 t0_1 tb0_1 vdd vss  rx_cmp
xcmp0_2  h0p h0n lm1 lp1 cmp0 t0_2 tb0_2 vdd vss  rx_cmp
xcmp0_3  h0p h0n l0  l0  cmp0 t0_3 tb0_3 vdd vss  rx_cmp
xcmp0_4  h0p h0n lp1 lm1 cmp0 t0_4 tb0_4 vdd vss  rx_cmp
xcmp0_5  h0p h0n lp2 lm2 cmp0 t0_5 tb0_5 vdd vss  rx_cmp
xcmp0_6  h0p h0n lp3 lm3 cmp0 t0_6 tb0_6 vdd vss  rx_cmp

* sub-ADC 1
xth1     ctlp ctln h1p h1n trk1 trkb1 eq1 eqb1 vbt vdd vss  rx_th
xcmp1_0  h1p h1n lm3 lp3 cmp1 t1_0 tb1_0 vdd vss  rx_cmp
xcmp1_1  h1p h1n lm2 lp2 cmp1 t1_1 tb1_1 vdd vss  rx_cmp
xcmp1_2  h1p h1n lm1 lp1 cmp1 t1_2 tb1_2 vdd vss  rx_cmp
xcmp1_3  h1p h1n l0  l0  cmp1 t1_3 tb1_3 vdd vss  rx_cmp
xcmp1_4  h1p h1n lp1 lm1 cmp1 t1_4 tb1_4 vdd vss  rx_cmp
xcmp1_5  h1p h1n lp2 lm2 cmp1 t1_5 tb1_5 vdd vss  rx_cmp
xcmp1_6  h1p h1n lp3 lm3 cmp1 t1_6 tb1_6 vdd vss  rx_cmp

* sub-ADC 2
xth2     ctlp ctln h2p h2n trk2 trkb2 eq2 eqb2 vbt vdd vss  rx_th
xcmp2_0  h2p h2n lm3 lp3 cmp2 t2_0 tb2_0 vdd vss  rx_cmp
xcmp2_1  h2p h2n lm2 lp2 cmp2 t2_1 tb2_1 vdd vss  rx_cmp
xcmp2_2  h2p h2n lm1 lp1 cmp2 t2_2 tb2_2 vdd vss  rx_cmp
xcmp2_3  h2p h2n l0  l0  cmp2 t2_3 tb2_3 vdd vss  rx_cmp
xcmp2_4  h2p h2n lp1 lm1 cmp2 t2_4 tb2_4 vdd vss  rx_cmp
xcmp2_5  h2p h2n lp2 lm2 cmp2 t2_5 tb2_5 vdd vss  rx_cmp
xcmp2_6  h2p h2n lp3 lm3 cmp2 t2_6 tb2_6 vdd vss  rx_cmp

* sub-ADC 3
xth3     ctlp ctln h3p h3n trk3 trkb3 eq3 eqb3 vbt vdd vss  rx_th
xcmp3_0  h3p h3n lm3 lp3 cmp3 t3_0 tb3_0 vdd vss  rx_cmp
xcmp3_1  h3p h3n lm2 lp2 cmp3 t3_1 tb3_1 vdd vss  rx_cmp
xcmp3_2  h3p h3n lm1 lp1 cmp3 t3_2 tb3_2 vdd vss  rx_cmp
xcmp3_3  h3p h3n l0  l0  cmp3 t3_3 tb3_3 vdd vss  rx_cmp
xcmp3_4  h3p h3n lp1 lm1 cmp3 t3_4 tb3_4 vdd vss  rx_cmp
xcmp3_5  h3p h3n lp2 lm2 cmp3 t3_5 tb3_5 vdd vss  rx_cmp
xcmp3_6  h3p h3n lp3 lm3 cmp3 t3_6 tb3_6 vdd vss  rx_cmp

* wire loads
cw_corep  corep  vss  10f
cw_coren  coren  vss  10f
cw_ctlp   ctlp   vss  40f   $ CTLE to four track-and-holds
cw_ctln   ctln   vss  40f
cw_lm3    lm3    vss  40f   $ tap line along 28 comparators
cw_lm2    lm2    vss  40f   $ tap line along 28 comparators
cw_lm1    lm1    vss  40f   $ tap line along 28 comparators
cw_l0     l0     vss  40f   $ tap line along 28 comparators
cw_lp1    lp1    vss  40f   $ tap line along 28 comparators
cw_lp2    lp2    vss  40f   $ tap line along 28 comparators
cw_lp3    lp3    vss  40f   $ tap line along 28 comparators
cw_h0p    h0p    vss  15f   $ hold node to seven comparators
cw_h0n    h0n    vss  15f
cw_h1p    h1p    vss  15f   $ hold node to seven comparators
cw_h1n    h1n    vss  15f
cw_h2p    h2p    vss  15f   $ hold node to seven comparators
cw_h2n    h2n    vss  15f
cw_h3p    h3p    vss  15f   $ hold node to seven comparators
cw_h3n    h3n    vss  15f
cw_trk0   trk0   vss  10f
cw_trkb0  trkb0  vss  10f
cw_cmp0   cmp0   vss  15f   $ clock line along seven comparators
cw_eq0    eq0    vss  10f
cw_eqb0   eqb0   vss  10f
cw_trk1   trk1   vss  10f
cw_trkb1  trkb1  vss  10f
cw_cmp1   cmp1   vss  15f   $ clock line along seven comparators
cw_eq1    eq1    vss  10f
cw_eqb1   eqb1   vss  10f
cw_trk2   trk2   vss  10f
cw_trkb2  trkb2  vss  10f
cw_cmp2   cmp2   vss  15f   $ clock line along seven comparators
cw_eq2    eq2    vss  10f
cw_eqb2   eqb2   vss  10f
cw_trk3   trk3   vss  10f
cw_trkb3  trkb3  vss  10f
cw_cmp3   cmp3   vss  15f   $ clock line along seven comparators
cw_eq3    eq3    vss  10f
cw_eqb3   eqb3   vss  10f
cw_clk250 clk250 vss  20f
cw_ctap   ctap   vss  20f   $ centre tap to the replica's follower
cw_calp   calp   vss  10f
cw_caln   caln   vss  10f

.ends bazora_lane
