.subckt switch_drive vdda vssa p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n run run_n mode chop chop_n clear bit bit_n az az_n ci ci_n rv rv_n rg selb selb_n selc selc_n

* CHOP STATE
* In chop state 1 the phases swap roles for the sensor selects and the reference plate: the high
* current is set in phi1 and cleared in phi2, and the plate is thrown in phi2 and returned in phi1.
* The delayed phases are swapped by transmission gates, which are static while chop holds, so the
* swap adds no switching instant. ret is the phase that sets the select and returns the plate, thr
* the one that clears the select and throws the plate.
Xmux_ret   p2d   p1d   chop chop_n ret   vdda vssa switch_drive_mux
Xmux_ret_n p2d_n p1d_n chop chop_n ret_n vdda vssa switch_drive_mux
Xmux_thr   p1d   p2d   chop chop_n thr   vdda vssa switch_drive_mux
Xmux_thr_n p1d_n p2d_n chop chop_n thr_n vdda vssa switch_drive_mux

* DECISION LATCH
* In state 1 the plate moves in phi2, after the comparator has already decided again at the strobe,
* so the throw reads a latch that is open only in the return phase. The decision is inverted in
* state 1, where the plate adds charge. In state 0 the latch is open in phi2 and passes the new
* decision well before the throw in phi1.
Xmux_dec bit bit_n chop chop_n decision vdda vssa switch_drive_mux
Xlatch decision ret ret_n throw_bit throw_bit_n vdda vssa switch_drive_latch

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

* RV = RUN & THROW_BIT & THR
XMPRV1 rv_n thr vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRV2 rv_n throw_bit vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRV3 rv_n run vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMNRV1 rv_n thr rv_low1 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRV2 rv_low1 throw_bit rv_low2 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRV3 rv_low2 run vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRVH1 rv_low1 thr_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rv_low1 while thr is low
XMNRVH2 rv_low2 throw_bit_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rv_low2 while throw_bit is low
XMPRVO rv rv_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ 50 fF in about 1 ns at ss_cold
XMNRVO rv rv_n vssa vssa sg13_hv_nmos w=0.8u l=0.45u ad=0.32p as=0.32p pd=2.4u ps=2.4u    $ 50 fF in about 1 ns at ss_cold

* RG = RET | !RUN | (THR & !THROW_BIT)
XMPRG1 rg ret_n vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRG2 rg run vdda vdda sg13_hv_pmos w=1.6u l=0.45u ad=0.64p as=0.64p pd=4u ps=4u    $ single path
XMPRG3 rg thr_n rg_high vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPRG4 rg_high throw_bit vdda vdda sg13_hv_pmos w=3.2u l=0.45u ad=1.28p as=1.28p pd=7.2u ps=7.2u    $ two in series
XMPRGH rg_high thr vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ holds rg_high while thr is low
XMNRG1 rg ret_n rg_low1 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG2 rg_low1 run rg_low2 vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG3 rg_low2 thr_n vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRG4 rg_low2 throw_bit vssa vssa sg13_hv_nmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ three in series
XMNRGH1 rg_low1 ret vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rg_low1 while ret is high
XMNRGH2 rg_low2 run_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ holds rg_low2 while run is low

* SELECT HOLDS
* Each hold is a cross-coupled pair with weak PMOS, set by an NMOS stack on
* the low side and cleared by NMOS on the high side, set while ret is high
* and cleared while thr is high. run, mode and chop arrive 1 to 3 ns after
* the rising clk edge, while p2d is still high, so a hold can move in that
* overlap. Every such change comes with clear, so the charge it moves is on
* a Ci that the next phi1 empties. The set stack nodes are held high rather
* than low, so p2 rising shares no charge onto the hold nodes. set_mode
* needs a second hold on run because XMNSC2 cannot pass the high level of
* set_low.
XMPHB1 hold_b_n hold_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to set
XMNHB1 hold_b_n hold_b vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the set state
XMPHB2 hold_b hold_b_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to clear
XMNHB2 hold_b hold_b_n vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the clear state
XMNSB1 hold_b_n ret set_low vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, two in series
XMNSR set_low run vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set for both holds
XMPSH set_low run vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_low while run is low
XMNCB1 hold_b thr vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear
XMNCB2 hold_b run_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear

XMPHC1 hold_c_n hold_c vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to set
XMNHC1 hold_c_n hold_c vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the set state
XMPHC2 hold_c hold_c_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak, loses to clear
XMNHC2 hold_c hold_c_n vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ keeps the clear state
XMNSC1 hold_c_n ret set_mode vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, three in series
XMNSC2 set_mode mode set_low vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ set, three in series
XMPSCH1 set_mode mode vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_mode while mode is low
XMPSCH2 set_mode run vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ holds set_mode while run is low
XMNCC1 hold_c thr vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear
XMNCC2 hold_c run_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ clear

* POWER-UP STATE
* While VDDD is below threshold the level shifters leave run and run_n both near VDDA, so each
* hold sits part-cleared until its keepers gain enough to snap. That took about 5 ns at 0.94 V
* VDDA and stopped a transient that stepped 3 ns across it. These capacitors lift hold_b_n and
* hold_c_n with vdda, so both holds come up cleared, as run low leaves them.
XCPB hold_b_n vdda cap_cmim w=2.6u l=2.6u    $ about 10 fF
XCPC hold_c_n vdda cap_cmim w=2.6u l=2.6u    $ about 10 fF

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
XCw_ret ret vssa cparasitic c=3f
XCw_ret_n ret_n vssa cparasitic c=3f
XCw_thr thr vssa cparasitic c=3f
XCw_thr_n thr_n vssa cparasitic c=3f
XCw_decision decision vssa cparasitic c=2f
.ends switch_drive

* out = sel ? b : a. Both gates are as wide as the phase drivers allow, so the mux adds well under
* 0.5 ns to a phase edge at ss_cold.
.subckt switch_drive_mux a b sel sel_n out vdda vssa
XMNA out sel_n a vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ passes a
XMPA out sel a vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ passes a
XMNB out sel b vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ passes b
XMPB out sel_n b vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ passes b
.ends switch_drive_mux

* Transparent while open is high. The feedback gate closes the loop only while the input gate is
* off, so the storage node is always driven.
.subckt switch_drive_latch d open open_n q q_n vdda vssa
XMNI store open d vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ input gate
XMPI store open_n d vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ input gate
XMNF store open_n q vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ feedback gate
XMPF store open q vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ feedback gate
XMP1 q_n store vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ drives q's inverter and a hold
XMN1 q_n store vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ drives q's inverter and a hold
XMP2 q q_n vdda vdda sg13_hv_pmos w=2.4u l=0.45u ad=0.96p as=0.96p pd=5.6u ps=5.6u    $ four stack gates, about 15 fF
XMN2 q q_n vssa vssa sg13_hv_nmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ four stack gates, about 15 fF

* WIRE LOADS
XCw_store store vssa cparasitic c=2f
XCw_q q vssa cparasitic c=3f
XCw_q_n q_n vssa cparasitic c=3f
.ends switch_drive_latch
