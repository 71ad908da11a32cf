.subckt sensor_core vdda vssa force sense emit selb selb_n selc selc_n vgu vcas

* SENSOR
XQ1 sense sense emit vssa npn13G2 Nx=1

* UNIT ARRAY
XA1 vdda vgu vcas force dump vssa vdda sensor_unit
XB1 vdda vgu vcas force dump selb_n selb sensor_unit
XB2 vdda vgu vcas force dump selb_n selb sensor_unit
XC1 vdda vgu vcas force dump selc_n selc sensor_unit
XC2 vdda vgu vcas force dump selc_n selc sensor_unit
XC3 vdda vgu vcas force dump selc_n selc sensor_unit
XC4 vdda vgu vcas force dump selc_n selc sensor_unit
XC5 vdda vgu vcas force dump selc_n selc sensor_unit
XC6 vdda vgu vcas force dump selc_n selc sensor_unit
XC7 vdda vgu vcas force dump selc_n selc sensor_unit

* DUMP REPLICA
* Nine sensor copies sink the steered-off current, so dump sits at the force
* voltage of the 1 uA state and within about 40 mV of it in the 3 uA state.
XR1 dump dump vssa vssa npn13G2 Nx=1
XR2 dump dump vssa vssa npn13G2 Nx=1
XR3 dump dump vssa vssa npn13G2 Nx=1
XR4 dump dump vssa vssa npn13G2 Nx=1
XR5 dump dump vssa vssa npn13G2 Nx=1
XR6 dump dump vssa vssa npn13G2 Nx=1
XR7 dump dump vssa vssa npn13G2 Nx=1
XR8 dump dump vssa vssa npn13G2 Nx=1
XR9 dump dump vssa vssa npn13G2 Nx=1
.ends sensor_core

.subckt sensor_unit vdda vgu vcas to_force to_dump gate_force gate_dump
XMU mid vgu vdda vdda sg13_hv_pmos w=3u l=44u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u       ; 0.08% sigma, 1 V overdrive
XMC cell vcas mid vdda sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u       ; 0.2 V overdrive, above 1 GOhm out
XSF to_force gate_force cell cell sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u   ; small drain at force
XSD to_dump gate_dump cell cell sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u    ; matches XSF
.ends sensor_unit
