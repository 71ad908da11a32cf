.subckt level_down in out vddd vdda vss

* THICK-OXIDE INVERTER ON VDDD
* Its gates see VDDA while its drains sit on VDDD, so only sg13_hv devices
* take the input. The vdda pin is not used inside.
XMP1 mid in vddd vddd sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ only VDDD of gate drive
XMN1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ full VDDA drive, small

* THIN-OXIDE OUTPUT INVERTER
XMP2 out mid vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ one logic input plus route
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ one logic input plus route

* WIRE LOADS
XCw_mid mid vss cparasitic c=2f
.ends
