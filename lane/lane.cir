* IGURA LANE, PAD TO WORD
* Included by the lane bench at the top level of its deck. The bench drives rxp/rxn, ck8p/ck8n, iref, rst,
* the codes and the supplies vcc, vdd and vdd18 (the simulated 1:8's own supply, so its power is read alone).

* BIAS AND CLOCK
Xbias iref bias_en vbn vbnc vcc vdd 0 bias
Xclk ck8p ck8n ckp ckn ckdp ckdn vbnc vcc 0 clk_buf

* FRONT END
Xpad rxp rxn padp padn vcc 0 rx_pad
Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle
Xsum ctp ctn fp fn sump sumn tail0 tail1 tail2 tail3 tail4 tail5 vbn vcc vdd 0 summer
* wire from the summer to the five samplers, about 200 um: an estimate, not extracted
Cwsp sump 0 40f
Cwsn sumn 0 40f

* IIR TAP
Xfilt dfp dfn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd 0 tail_filter
Xdfb evp evn odp odn ckdp ckdn dfp dfn vbn vcc 0 dfb_mux

* SAMPLERS
* even phase on the rising ckp, odd phase with the clock crossed
Xs_ep sump sumn th_ep th_en ckp ckn sep sen vbn vcc 0 sampler
Xs_em sump sumn th_mp th_mn ckp ckn smp smn vbn vcc 0 sampler
Xs_op sump sumn th_op th_on ckn ckp sop son vbn vcc 0 sampler
Xs_om sump sumn th_qp th_qn ckn ckp sqp sqn vbn vcc 0 sampler
Xs_er sump sumn th_rp th_rn ckp ckn serp sern vbn vcc 0 error_sampler

* THRESHOLD DACS
* trims at four times the unit DAC, one for each sampler: calibration with cal_zero makes each trim
* cancel the CTLE's and summer's offset as well as its own. Before trim, 100 draws gave a sigma of
* 16.0 mV at tt and 19.1 mV at slow, and 20 draws 13.7 mV at fast, against a reach of +-93, +-94 and
* +-95 mV (make offset-draws and the offset bench at fast, 2026-12-22, extracted summer)
Xt_ep trep0 trep1 trep2 trep3 trep4 trep5 th_ep th_en vbn vdd 0 trim_dac m=4
Xt_em trem0 trem1 trem2 trem3 trem4 trem5 th_mp th_mn vbn vdd 0 trim_dac m=4
Xt_op trop0 trop1 trop2 trop3 trop4 trop5 th_op th_on vbn vdd 0 trim_dac m=4
Xt_om trom0 trom1 trom2 trom3 trom4 trom5 th_qp th_qn vbn vdd 0 trim_dac m=4
Xt_er trer0 trer1 trer2 trer3 trer4 trer5 th_rp th_rn vbn vdd 0 trim_dac m=4
* h1 at four times the unit DAC, crossed at the -h1 samplers
Xh_ep h10 h11 h12 h13 h14 h15 th_ep th_en vbn vdd 0 trim_dac m=4
Xh_em h10 h11 h12 h13 h14 h15 th_mn th_mp vbn vdd 0 trim_dac m=4
Xh_op h10 h11 h12 h13 h14 h15 th_op th_on vbn vdd 0 trim_dac m=4
Xh_om h10 h11 h12 h13 h14 h15 th_qn th_qp vbn vdd 0 trim_dac m=4
* error level, signed, at eight times the unit DAC so it reaches the summer's main cursor
Xh_er dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 th_rp th_rn vbn vdd 0 trim_dac m=8

* SELECTION
* each phase's mux is selected by the other phase's last decision
Xm_e sep sen smp smn odp odn ckp ckn evp evn sf0 sf1 vbn vcc vdd 0 sel_mux
Xm_o sop son sqp sqn evp evn ckn ckp odp odn sf0 sf1 vbn vcc vdd 0 sel_mux
* the odd stream is retimed so both streams change after the rising ckp
Xrt odp odn ckp ckn orp orn vbn vcc 0 cml_latch

* DIVIDERS
* each divider toggles on its clock's falling edge, half a bit after the data it samples changed
Xdiv4 ckn ckp c4p c4n l4p l4n rst vbnc vcc vdd 0 cml_div2
Xdiv2 c4n c4p c2p c2n l2p l2n rst vbnc vcc vdd 0 cml_div2

* 1:2 TREE
* the second stage runs at 4 Gb/s in, so its latches take 0.4 mA
Xd1e evp evn c4p c4n q1ap q1an q1bp q1bn vbn vcc 0 demux12
Xd1o orp orn c4p c4n q1cp q1cn q1dp q1dn vbn vcc 0 demux12
Xd2a q1ap q1an c2p c2n br0p br0n br1p br1n vbn vcc 0 demux12 units=4
Xd2b q1bp q1bn c2p c2n br2p br2n br3p br3n vbn vcc 0 demux12 units=4
Xd2c q1cp q1cn c2p c2n br4p br4n br5p br5n vbn vcc 0 demux12 units=4
Xd2d q1dp q1dn c2p c2n br6p br6n br7p br7n vbn vcc 0 demux12 units=4

* ERROR PATH
* the error stream is retimed on the 4 GHz clock as the even data is, then subsampled at 2 GHz
Xe_a serp sern c4n c4p e1p e1n vbn vcc 0 cml_latch
Xe_b e1p e1n c4p c4n e2p e2n vbn vcc 0 cml_latch
Xe_c e2p e2n c2n c2p e3p e3n vbn vcc 0 cml_latch units=4
Xe_d e3p e3n c2p c2n er2p er2n vbn vcc 0 cml_latch units=4

* CML TO CMOS
Xc_0 br0p br0n b0 vbn vcc vdd 0 cml2cmos
Xc_1 br1p br1n b1 vbn vcc vdd 0 cml2cmos
Xc_2 br2p br2n b2 vbn vcc vdd 0 cml2cmos
Xc_3 br3p br3n b3 vbn vcc vdd 0 cml2cmos
Xc_4 br4p br4n b4 vbn vcc vdd 0 cml2cmos
Xc_5 br5p br5n b5 vbn vcc vdd 0 cml2cmos
Xc_6 br6p br6n b6 vbn vcc vdd 0 cml2cmos
Xc_7 br7p br7n b7 vbn vcc vdd 0 cml2cmos
Xc_e er2p er2n berr vbn vcc vdd 0 cml2cmos
* the 1:8 shifts on the falling 2 GHz clock, half a bit after the branches change
Xc_k l2p l2n ck2 vbnc vcc vdd 0 cml2cmos

* WORD
Xwdiv ck2 ckw rst vdd 0 word_div
Xw0 b0 ck2 ckw w0 w1 w2 w3 w4 w5 w6 w7 vdd18 0 demux18

* LOADS OF THE 1:8S NOT SIMULATED
* each of the other seven data branches and the error branch drives one 1:8 input
Cl_1 b1 0 {cin_demux18}
Cl_2 b2 0 {cin_demux18}
Cl_3 b3 0 {cin_demux18}
Cl_4 b4 0 {cin_demux18}
Cl_5 b5 0 {cin_demux18}
Cl_6 b6 0 {cin_demux18}
Cl_7 b7 0 {cin_demux18}
Cl_e berr 0 {cin_demux18}
* eight more 1:8s on the 2 GHz clock and the word clock
Cl_ck2 ck2 0 {8*cck_demux18}
Cl_ckw ckw 0 {8*cckw_demux18}
