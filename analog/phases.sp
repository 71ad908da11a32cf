.subckt phases vdda vssa clk p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n stb

* Every edge of a cycle falls in one of five bursts: at the rising clk edge the strobe, one gap
* later the opening of p2 and one gap after that the closing of p1, and at the falling clk edge the
* opening of p1 and one gap later the closing of p2. The gap cells ramp a small capacitor and square
* it with inverters, so nothing between the bursts moves but a linear ramp.

XIC clk clk_n vdda vssa phases_inverter

* STROBE LEAD
* p2 opens one gap after the rising clk edge. The latch kick reaches the OTA outputs through the
* preamplifier while Ci is still in the loop, and settles there before ci opens. With p2 opening
* 0.7 ns after the strobe the kick left 10 to 16 aC a cycle on Ci, against 2 aC with the gap.
XGL clk_n clk_lead_n vdda vssa phases_gap
XIL clk_lead_n clk_lead vdda vssa phases_inverter

* NON-OVERLAPPING PAIR
XNO1 clk_n phase2_late phase1 vdda vssa phases_nor
XNO2 clk_lead phase1_late phase2 vdda vssa phases_nor
XG1 phase1 phase1_late vdda vssa phases_gap
XG2 phase2 phase2_late vdda vssa phases_gap
XO1 phase1 p1 p1_n vdda vssa phases_output
XO2 phase2 p2 p2_n vdda vssa phases_output

* DELAYED PAIR
* p1d and p2d follow p1 and p2 by about 0.5 ns on both edges, so the summing-node switches open
* before the plate switches. Being copies of the non-overlapping pair they keep its gap.
XD1 p1 p1d p1d_n vdda vssa phases_lag
XD2 p2 p2d p2d_n vdda vssa phases_lag

* STROBE
* stb rises with clk while p2 is still closed, so the latch decides on the settled end of phi2.
* It falls only when p2 closes again, so the latch reset kick lands in the closed loop early in
* phi2, never while a summing-node switch opens.
XNS clk p2_n stb_n vdda vssa phases_nor
XIS stb_n stb vdda vssa phases_driver

* WIRE LOADS
* Each regenerative edge and each node between stages carries its local wire, so no Newton
* iterate can swing a node of almost no capacitance far from its neighbours.
XCw_clk_n clk_n vssa cparasitic c=3f
XCw_clk_lead_n clk_lead_n vssa cparasitic c=5f    $ gap output
XCw_clk_lead clk_lead vssa cparasitic c=3f
XCw_phase1 phase1 vssa cparasitic c=3f
XCw_phase2 phase2 vssa cparasitic c=3f
XCw_phase1_late phase1_late vssa cparasitic c=5f    $ gap output
XCw_phase2_late phase2_late vssa cparasitic c=5f    $ gap output
XCw_stb_n stb_n vssa cparasitic c=3f
.ends phases

* The ramp node charges through one long PMOS, so the gap is a current into a small capacitor and
* the ramp is close to linear. Three inverters square it. A feedback device that pulled the ramp to
* the rail made the edge regenerative, and the whole-macro transient's failed Newton solves began
* there, so the cell has no positive feedback. The rise of the input resets the ramp at once
* through the wide NMOS.
.subckt phases_gap in out vdda vssa
XMP1 ramp in vdda vdda sg13_hv_pmos w=0.3u l=6u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ sets the gap with the capacitor
XMN1 ramp in vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ fast reset of the ramp
XC1 ramp vssa cap_cmim w=3.3u l=3.3u    $ about 17 fF, sets the gap
XMP2 sharp_n ramp vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ light load on the ramp
XMN2 sharp_n ramp vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ light load on the ramp
XMP3 sharp sharp_n vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ squares the edge
XMN3 sharp sharp_n vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ squares the edge
XMP4 out sharp vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ NOR input and route
XMN4 out sharp vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ NOR input and route

* WIRE LOADS
XCw_sharp_n sharp_n vssa cparasitic c=2f
XCw_sharp sharp vssa cparasitic c=2f
XCw_out out vssa cparasitic c=2f    $ inside the cell, the route is outside
.ends phases_gap

.subckt phases_inverter in out vdda vssa
XMP1 out in vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ a NOR input and a gap cell
XMN1 out in vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ a NOR input and a gap cell
.ends phases_inverter

.subckt phases_driver in out vdda vssa
XMP1 out in vdda vdda sg13_hv_pmos w=3u l=0.45u ad=1.2p as=1.2p pd=6.8u ps=6.8u    $ latch tail and resets plus route
XMN1 out in vssa vssa sg13_hv_nmos w=1.5u l=0.45u ad=0.6p as=0.6p pd=3.8u ps=3.8u    $ latch tail and resets plus route
.ends phases_driver

* The hold device keeps the stack node at vssa while a is high, so it never floats.
.subckt phases_nor a b out vdda vssa
XMP1 high a vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ two in series
XMP2 out b high vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ two in series
XMN1 out a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ single path
XMN2 out b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ single path
XMH high a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ stack hold

* WIRE LOADS
XCw_high high vssa cparasitic c=2f
.ends phases_nor

.subckt phases_output in out out_n vdda vssa
XMP1 out_n in vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ switch_drive inputs, a lag cell and route
XMN1 out_n in vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ switch_drive inputs, a lag cell and route
XMP2 out out_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ switch_drive inputs, a lag cell and route
XMN2 out out_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ switch_drive inputs, a lag cell and route
.ends phases_output

* Two small inverters set the lag and two larger ones drive the pair.
.subckt phases_lag in out out_n vdda vssa
XMP1 a in vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ lag stage
XMN1 a in vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ lag stage
XMP2 b a vdda vdda sg13_hv_pmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ lag stage
XMN2 b a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ad=0.12p as=0.12p pd=1.4u ps=1.4u    $ lag stage
XMP3 out_n b vdda vdda sg13_hv_pmos w=1.2u l=0.45u ad=0.48p as=0.48p pd=3.2u ps=3.2u    $ switch_drive inputs and route
XMN3 out_n b vssa vssa sg13_hv_nmos w=0.6u l=0.45u ad=0.24p as=0.24p pd=2u ps=2u    $ switch_drive inputs and route
XMP4 out out_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ switch_drive inputs and route
XMN4 out out_n vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ switch_drive inputs and route

* WIRE LOADS
XCw_a a vssa cparasitic c=2f
XCw_b b vssa cparasitic c=2f
.ends phases_lag
