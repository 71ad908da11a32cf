.subckt ota vdda vssa inp inn outp outn vcm iota en enb
XCORE vdda vssa inp inn outp outn outp outn vcm iota en enb ota_core
.ends ota

* The common-mode sense inputs are pins of their own only so that the loop
* testbench can open the CMFB loop.
.subckt ota_core vdda vssa inp inn outp outn senp senn vcm iota en enb

* REFERENCE AND BIAS LINES
XMPR iota iota vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u   $ 5 uA reference, pin near vdda-1 V
XMPNB nb iota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ half of reference
XMNNB nb nb vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ sink gate line, 2.5 uA
XMPNC nc iota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ half of reference
XMNNC nc nc vssa vssa sg13_hv_nmos w=1u l=8u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u   $ high Vgs puts srcp near 0.4 V
XMNPC pc nb vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ 2.5 uA
XMPPC pc pc vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u   $ puts foldp about 0.4 V below vdda, so the upper cascode holds at vcm + 0.35 V at ss, 125 C, 2.97 V

* INPUT PAIR AND TAIL
XMNT tail nb vssa vssa sg13_hv_nmos w=16u l=4u ng=1 ad=6.4p as=6.4p pd=32.8u ps=32.8u   $ 10 uA tail
XMNIP foldn inp tail vssa sg13_hv_nmos w=20u l=1.5u ng=1 ad=8p as=8p pd=40.8u ps=40.8u   $ weak inversion for gm, L for output resistance
XMNIN foldp inn tail vssa sg13_hv_nmos w=20u l=1.5u ng=1 ad=8p as=8p pd=40.8u ps=40.8u

* FOLDING SOURCES
XMPFP foldp iota vdda vdda sg13_hv_pmos w=8.8u l=2u ng=1 ad=3.52p as=3.52p pd=18.4u ps=18.4u   $ 5.5 uA fixed share, trimmed to centre the CM at tt
XMPFN foldn iota vdda vdda sg13_hv_pmos w=8.8u l=2u ng=1 ad=3.52p as=3.52p pd=18.4u ps=18.4u
XMPCP foldp cmy vdda vdda sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ 5 uA steered by the CMFB, short to keep the cmy pole high
XMPCN foldn cmy vdda vdda sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* OUTPUT CASCODES
XMPKP outp pc foldp vdda sg13_hv_pmos w=10u l=1u ng=1 ad=4p as=4p pd=20.8u ps=20.8u   $ short, keeps the folding pole high
XMPKN outn pc foldn vdda sg13_hv_pmos w=10u l=1u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
XMNKP outp nc srcp vssa sg13_hv_nmos w=8u l=2u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u   $ gm ro near 100
XMNKN outn nc srcn vssa sg13_hv_nmos w=8u l=2u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMNSP srcp nb vssa vssa sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u   $ 5 uA, long for output resistance
XMNSN srcn nb vssa vssa sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u

* COMMON-MODE FEEDBACK
XMNTAP sap nb vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u   $ 1.25 uA
XMNTAR sar nb vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNTBN sbn nb vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNTBR sbr nb vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNCAP cmx senp sap vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u   $ 1/gm well below the degeneration
XMNCAR cmy vcm sar vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMNCBN cmx senn sbn vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMNCBR cmy vcm sbr vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMNDA sap en sar vssa sg13_hv_nmos w=0.5u l=40u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u   $ about 0.5 Mohm, linear over +-0.4 V
XMNDB sbn en sbr vssa sg13_hv_nmos w=0.5u l=40u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMPCX cmx cmx vdda vdda sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMPCY cmy cmy vdda vdda sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u   $ 1:2 into the folding nodes

* POWER-DOWN CLAMPS
XMQR iota en vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u   $ minimum, leakage only
XMQPC pc en vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMQX cmx en vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMQY cmy en vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMQNB nb enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMQNC nc enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

.ends ota_core
