.subckt switch_drive vdda vssa p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n run run_n mode clear bit bit_n az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n

* AZ = P1
XMPAZ az p1_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ 50 fF in about 1 ns at ss_cold
XMNAZ az p1_n vssa vssa sg13_hv_nmos w=0.8u l=0.45u ad=0.32p as=0.32p pd=2.4u ps=2.4u    $ 50 fF in about 1 ns at ss_cold
XMPAZN az_n p1 vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ 50 fF in about 1 ns at ss_cold
XMNAZN az_n p1 vssa vssa sg13_hv_nmos w=0.8u l=0.45u ad=0.32p as=0.32p pd=2.4u ps=2.4u    $ 50 fF in about 1 ns at ss_cold

* CI = P2 | (P1 & CLEAR)
* ci_n is the AOI21 itself and drives its load. Here and below, each stack
* node has a small device to the stack's own rail, gated by the complement
* of the device between it and the output, so no node floats at any input
* state.
XMNCI1 ci_n p2 vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ single path
XMNCI2 ci_n p1 ci_low vssa sg13_hv_nmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ two in series
XMNCI3 ci_low clear vssa vssa sg13_hv_nmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ two in series
XMNCIH ci_low p1_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds ci_low while p1 is low
XMPCI1 ci_high p1 vdda vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPCI2 ci_high clear vdda vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPCI3 ci_n p2 ci_high vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPCIH ci_high p2_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ holds ci_high while p2 is high
XMPCO ci ci_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ 50 fF in about 1 ns at ss_cold
XMNCO ci ci_n vssa vssa sg13_hv_nmos w=0.8u l=0.45u ad=0.32p as=0.32p pd=2.4u ps=2.4u    $ 50 fF in about 1 ns at ss_cold

* RV = RUN & BIT & P1D
XMPRV1 rv_n p1d vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRV2 rv_n bit vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRV3 rv_n run vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMNRV1 rv_n p1d rv_low1 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRV2 rv_low1 bit rv_low2 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRV3 rv_low2 run vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRVH1 rv_low1 p1d_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rv_low1 while p1d is low
XMNRVH2 rv_low2 bit_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rv_low2 while bit is low
XMPRVO rv rv_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ 50 fF in about 1 ns at ss_cold
XMNRVO rv rv_n vssa vssa sg13_hv_nmos w=0.8u l=0.45u ad=0.32p as=0.32p pd=2.4u ps=2.4u    $ 50 fF in about 1 ns at ss_cold

* RG = P2D | !RUN | (P1D & !BIT)
XMPRG1 rg p2d_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRG2 rg run vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRG3 rg p1d_n rg_high vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPRG4 rg_high bit vdda vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPRGH rg_high p1d vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ holds rg_high while p1d is low
XMNRG1 rg p2d_n rg_low1 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG2 rg_low1 run rg_low2 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG3 rg_low2 p1d_n vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG4 rg_low2 bit vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRGH1 rg_low1 p2d vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rg_low1 while p2d is high
XMNRGH2 rg_low2 run_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rg_low2 while run is low

* SELECT HOLDS
* Each hold is a cross-coupled pair with weak PMOS, set by an NMOS stack on
* the low side and cleared by NMOS on the high side. run and mode change as
* p2 falls, so the set stacks are kept weak enough that the overlap of the
* two edges cannot flip a hold. The set stack nodes are held high rather
* than low, so p2 rising shares no charge onto the hold nodes. set_mode
* needs a second hold on run because XMNSC2 cannot pass the high level of
* set_low.
XMPHB1 hold_b_n hold_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to set
XMNHB1 hold_b_n hold_b vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the set state
XMPHB2 hold_b hold_b_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to clear
XMNHB2 hold_b hold_b_n vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the clear state
XMNSB1 hold_b_n p2 set_low vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, two in series
XMNSR set_low run vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set for both holds
XMPSH set_low run vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_low while run is low
XMNCB1 hold_b p1 vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear
XMNCB2 hold_b run_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear

XMPHC1 hold_c_n hold_c vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to set
XMNHC1 hold_c_n hold_c vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the set state
XMPHC2 hold_c hold_c_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to clear
XMNHC2 hold_c hold_c_n vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the clear state
XMNSC1 hold_c_n p2 set_mode vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, three in series
XMNSC2 set_mode mode set_low vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, three in series
XMPSCH1 set_mode mode vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_mode while mode is low
XMPSCH2 set_mode run vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_mode while run is low
XMNCC1 hold_c p1 vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear
XMNCC2 hold_c run_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear

* SELB = MODE | HOLD_B
* The array switches are PMOS, so a falling select turns one on. The select drivers fall fast and
* rise slowly, so each unit cell's steering pair makes before it breaks and the cell node never
* floats with its current source pushing into it.
XMPSB1 selb_high mode vdda vdda sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ two in series, 100 fF
XMPSB2 selb_n hold_b selb_high vdda sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ two in series, 100 fF
XMPSBH selb_high hold_b_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ holds selb_high while hold_b is high
XMNSB2 selb_n mode vssa vssa sg13_hv_nmos w=3u l=0.45u ad=1.2p as=1.2p pd=6.8u ps=6.8u    $ fast fall, 100 fF
XMNSB3 selb_n hold_b vssa vssa sg13_hv_nmos w=3u l=0.45u ad=1.2p as=1.2p pd=6.8u ps=6.8u    $ fast fall, 100 fF
XMPSBO selb selb_n vdda vdda sg13_hv_pmos w=1.5u l=0.45u ad=0.6p as=0.6p pd=3.8u ps=3.8u    $ slow rise, 100 fF
XMNSBO selb selb_n vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ fast fall, low threshold

* SELC = HOLD_C
XMPSCO selc hold_c_n vdda vdda sg13_hv_pmos w=1.5u l=0.45u ad=0.6p as=0.6p pd=3.8u ps=3.8u    $ slow rise, 100 fF
XMNSCO selc hold_c_n vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ fast fall, low threshold
XMPSCN selc_n hold_c vdda vdda sg13_hv_pmos w=1.5u l=0.45u ad=0.6p as=0.6p pd=3.8u ps=3.8u    $ slow rise, 100 fF
XMNSCN selc_n hold_c vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ fast fall, low threshold

* WIRE LOADS
XCw_hold_b hold_b vssa cparasitic c=3f
XCw_hold_b_n hold_b_n vssa cparasitic c=3f
XCw_hold_c hold_c vssa cparasitic c=3f
XCw_hold_c_n hold_c_n vssa cparasitic c=3f
XCw_ci_low ci_low vssa cparasitic c=2f
XCw_ci_high ci_high vssa cparasitic c=2f
XCw_rv_low1 rv_low1 vssa cparasitic c=2f
XCw_rv_low2 rv_low2 vssa cparasitic c=2f
XCw_rg_high rg_high vssa cparasitic c=2f
XCw_rg_low1 rg_low1 vssa cparasitic c=2f
XCw_rg_low2 rg_low2 vssa cparasitic c=2f
XCw_set_low set_low vssa cparasitic c=2f
XCw_set_mode set_mode vssa cparasitic c=2f
XCw_selb_high selb_high vssa cparasitic c=2f
.ends
