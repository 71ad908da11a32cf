.subckt comparator vdda vssa inp inn stb icmp en enb bit bit_n

* BIAS
XMPB icmp icmp vdda vdda sg13_hv_pmos w=2u l=2u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ 2 uA reference, pin near vdda-1 V
XMPM nbias icmp vdda vdda sg13_hv_pmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ half the reference
XMNB nbias nbias vssa vssa sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ 1 uA diode

* POWER-DOWN CLAMPS
XMPC icmp en vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ holds the PMOS gate line off
XMNC nbias enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ holds the NMOS gate line off

* PREAMPLIFIER
* It runs continuously so that the latch never sees the OTA outputs. The
* drain on the inp side falls when inp rises, so the latch takes its inputs
* crossed. The threshold under mismatch is mostly that of the input pair, so
* the pair is large, and the long loads give the gain that hides the latch.
* Cascodes keep the latch kick on pre_p and pre_n off the wide pair's drains,
* which would otherwise couple it into the OTA outputs.
XMNT tail nbias vssa vssa sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ 1 uA tail
XMN1 cas_n inp tail vssa sg13_hv_nmos w=20u l=4u ad=8p as=8p pd=40.8u ps=40.8u    $ weak inversion, area sets the offset
XMN2 cas_p inn tail vssa sg13_hv_nmos w=20u l=4u ad=8p as=8p pd=40.8u ps=40.8u    $ weak inversion, area sets the offset
XMC1 pre_n icmp cas_n vssa sg13_hv_nmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ gate on the PMOS reference line
XMC2 pre_p icmp cas_p vssa sg13_hv_nmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ gate on the PMOS reference line
XMP1 pre_n pre_n vdda vdda sg13_hv_pmos w=1u l=10u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ low gm load for gain
XMP2 pre_p pre_p vdda vdda sg13_hv_pmos w=1u l=10u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ low gm load for gain

* REGENERATIVE LATCH
* The latch evaluates while stb is high and is reset while it is low, so
* the side on pre_p falls when inp is above inn.
XMLT latch_tail stb vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ fast first discharge
XML1 side_p pre_p latch_tail vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ input pair gain
XML2 side_n pre_n latch_tail vssa sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ input pair gain
XML3 out_p out_n side_p vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ regeneration
XML4 out_n out_p side_n vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ regeneration
XML5 out_p out_n vdda vdda sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ regeneration
XML6 out_n out_p vdda vdda sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ regeneration
XMR1 out_p stb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ reset within 500 ns
XMR2 out_n stb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ reset within 500 ns
XMR3 side_p stb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ reset within 500 ns
XMR4 side_n stb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ reset within 500 ns

* OUTPUT LATCH
* The latch outputs see only two equal inverters, whatever the held state,
* because an SR gate input loads its node differently for each state and
* would shift the threshold with the last decision. The inverters pull one
* side of a cross-coupled pair low through a single NMOS, so the hold has no
* series stack. Its PMOS are weak so that set and reset win.
XMIP1 set out_p vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ light, equal load
XMIN1 set out_p vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ light, equal load
XMIP2 reset out_n vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ light, equal load
XMIN2 reset out_n vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ light, equal load
XMSN hold_n set vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ overpowers the keeper PMOS
XMRN hold_p reset vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ overpowers the keeper PMOS
XMHP1 hold_n hold_p vdda vdda sg13_hv_pmos w=0.4u l=0.45u ad=0.16p as=0.16p pd=1.6u ps=1.6u    $ weak keeper
XMHN1 hold_n hold_p vssa vssa sg13_hv_nmos w=0.4u l=0.45u ad=0.16p as=0.16p pd=1.6u ps=1.6u    $ keeper
XMHP2 hold_p hold_n vdda vdda sg13_hv_pmos w=0.4u l=0.45u ad=0.16p as=0.16p pd=1.6u ps=1.6u    $ weak keeper
XMHN2 hold_p hold_n vssa vssa sg13_hv_nmos w=0.4u l=0.45u ad=0.16p as=0.16p pd=1.6u ps=1.6u    $ keeper

* OUTPUT BUFFERS
XMBP1 bit hold_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ switch_drive and level_down plus route
XMBN1 bit hold_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ switch_drive and level_down plus route
XMBP2 bit_n hold_p vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ switch_drive and level_down plus route
XMBN2 bit_n hold_p vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ switch_drive and level_down plus route

* WIRE LOADS
XCw_cas_n cas_n vssa cparasitic c=2f
XCw_cas_p cas_p vssa cparasitic c=2f
XCw_latch_tail latch_tail vssa cparasitic c=2f
XCw_side_p side_p vssa cparasitic c=2f
XCw_side_n side_n vssa cparasitic c=2f
XCw_out_p out_p vssa cparasitic c=3f
XCw_out_n out_n vssa cparasitic c=3f
XCw_set set vssa cparasitic c=2f
XCw_reset reset vssa cparasitic c=2f
XCw_hold_p hold_p vssa cparasitic c=3f
XCw_hold_n hold_n vssa cparasitic c=3f
.ends
