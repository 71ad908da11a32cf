.subckt level_up in out out_n vddd vdda vss

* INPUT INVERTER ON VDDD
XMPI in_n in vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ drives one wide gate
XMNI in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ drives one wide gate

* CROSS-COUPLED STAGE
* The pull-downs get only VDDD on their gates, so they are wide and the
* keepers are long to win the fight at ss with VDDD 1.08 V and VDDA 3.63 V.
XMN1 hold_n in vss vss sg13_hv_nmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ outruns keeper at 1.08 V
XMN2 hold in_n vss vss sg13_hv_nmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ outruns keeper at 1.08 V
XMP1 hold_n hold vdda vdda sg13_hv_pmos w=0.5u l=1.5u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak keeper
XMP2 hold hold_n vdda vdda sg13_hv_pmos w=0.5u l=1.5u ad=0.2p as=0.2p pd=1.8u ps=1.8u    $ weak keeper

* OUTPUT BUFFERS
XMPO out hold_n vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ 20 fF route plus a gate
XMNO out hold_n vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ 20 fF route plus a gate
XMPB out_n hold vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u    $ 20 fF route plus a gate
XMNB out_n hold vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u    $ 20 fF route plus a gate

* WIRE LOADS
XCw_in_n in_n vss cparasitic c=2f
XCw_hold hold vss cparasitic c=3f
XCw_hold_n hold_n vss cparasitic c=3f
.ends
