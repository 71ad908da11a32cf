.subckt bias vdda vssa en enb iota icmp vcm vgu vcas

* BETA MULTIPLIER
XMN1 vgn vgn vssa vssa sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u          ; not shorter, the core TC spreads below 4u
XMN2 vgpb vgn nr vssa sg13_hv_nmos w=4u l=4u ng=4 ad=1.6p as=1.6p pd=8.8u ps=8.8u        ; K = 4
XRB nr vssa vssa rppd w=0.5u l=700u b=0                                                    ; sets 0.25 uA
XMP1 vgn vgpb vdda vdda sg13_hv_pmos w=1u l=5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u        ; long for supply rejection
XMP2 vgpb vgpb vdda vdda sg13_hv_pmos w=1u l=5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u       ; matches XMP1

* START-UP
* The pull-up is a short enb switch above one long PMOS with its gate on vssa, so it
* draws nothing in power-down and about 0.2 uA once running. Keep the long device in
* one piece. Split into a stack, its floating inner nodes take the quasi-static channel
* charge at the en edge, fall to about -15 V and stop the transient.
XSU1 su1 enb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u     ; switch only, little channel charge
XSU2 kick vssa su1 vdda sg13_hv_pmos w=0.3u l=150u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u     ; weak pull-up, 0.2 uA
XSU4 kick vgn vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u       ; 1 uA, well above the pull-up
XSU5 vgpb kick vssa vssa sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u     ; limits the kick current

* CURRENT OUTPUTS
XMI iota vgn vssa vssa sg13_hv_nmos w=20u l=4u ng=4 ad=8p as=8p pd=40.8u ps=40.8u         ; 20 x XMN1 for 5 uA
XMK icmp vgn vssa vssa sg13_hv_nmos w=8u l=4u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u       ; 8 x XMN1 for 2 uA

* UNIT GATE LINE
* A PMOS follower drives vgu so that the 4 pF of array gates does not hang on
* the 2 uS of the unit replica. The loop is compensated at dref.
XMR rmid vgu vdda vdda sg13_hv_pmos w=3u l=44u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u         ; unit copy
XMRC dref vcas rmid vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u        ; cascode copy
XMRS dref vgn vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u       ; 1 uA reference
XMF vssa dref vgu vgu sg13_hv_pmos w=10u l=1u ng=1 ad=4p as=4p pd=20.8u ps=20.8u           ; wide follower, weak inversion
XMFB vgu vgpb vdda vdda sg13_hv_pmos w=3u l=5u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u      ; 0.75 uA follower bias
XCC dref vdda cap_cmim w=26u l=26u                                                         ; loop compensation, about 1 pF

* CASCODE GATE LINE
XMCB vcas vcas vdda vdda sg13_hv_pmos w=0.3u l=60u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u    ; unit drain about 1.2 V below vdda
XMCS vcas vgn vssa vssa sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u         ; 0.25 uA

* COMMON-MODE REFERENCE
XMV0 vcm vgpb vdda vdda sg13_hv_pmos w=1u l=5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u        ; 0.25 uA
XMV1 vcm vcm vssa vssa sg13_hv_nmos w=0.3u l=42u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u     ; near its zero-TC bias, 1.5 V

* POWER-DOWN CLAMPS
XCP1 vgpb en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCP2 vgu en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCP3 vcas en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCP4 dref en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCN1 vgn enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCN2 kick enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
XCN3 vcm enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; minimum, only a clamp
.ends bias
