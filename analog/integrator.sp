.subckt integrator vdda vssa vref sense vcm iota en enb az az_n ci ci_n rv rv_n rg op on
XOTA vdda vssa sp sn op on vcm iota en enb ota
XNET vdda vssa vref sense sp sn az az_n ci ci_n rv rv_n rg op on integrator_network
.ends integrator

* The capacitors and switches are a subcircuit of their own so that the loop
* testbench can open the loop at the amplifier inputs.
.subckt integrator_network vdda vssa vref sense sp sn az az_n ci ci_n rv rv_n rg op on

* SAMPLING CAPACITORS
* Top plates (plus) face the summing nodes.
XCSP1 sp sense cap_cmim w=5.77u l=5.77u
XCSP2 sp sense cap_cmim w=5.77u l=5.77u
XCSP3 sp sense cap_cmim w=5.77u l=5.77u
XCSP4 sp sense cap_cmim w=5.77u l=5.77u
XCSP5 sp sense cap_cmim w=5.77u l=5.77u
XCSP6 sp sense cap_cmim w=5.77u l=5.77u
XCSP7 sp sense cap_cmim w=5.77u l=5.77u
XCSP8 sp sense cap_cmim w=5.77u l=5.77u
XCSP9 sp sense cap_cmim w=5.77u l=5.77u
XCSP10 sp sense cap_cmim w=5.77u l=5.77u
XCSP11 sp sense cap_cmim w=5.77u l=5.77u
XCSP12 sp sense cap_cmim w=5.77u l=5.77u
XCSN1 sn replica cap_cmim w=5.77u l=5.77u
XCSN2 sn replica cap_cmim w=5.77u l=5.77u
XCSN3 sn replica cap_cmim w=5.77u l=5.77u
XCSN4 sn replica cap_cmim w=5.77u l=5.77u
XCSN5 sn replica cap_cmim w=5.77u l=5.77u
XCSN6 sn replica cap_cmim w=5.77u l=5.77u
XCSN7 sn replica cap_cmim w=5.77u l=5.77u
XCSN8 sn replica cap_cmim w=5.77u l=5.77u
XCSN9 sn replica cap_cmim w=5.77u l=5.77u
XCSN10 sn replica cap_cmim w=5.77u l=5.77u
XCSN11 sn replica cap_cmim w=5.77u l=5.77u
XCSN12 sn replica cap_cmim w=5.77u l=5.77u

* SENSE REPLICA
* Cs_n's bottom plates sit on a passive copy of the sense node rather than on vssa.
* With the plates on vssa the two summing nodes saw different impedances when az and ci
* opened, the switch charge split differently on each side, and the held-still converter
* drifted by 0.3 to 0.75 fC a cycle. XCREP follows the sense node capacitance: the
* routes of the analog top and the extracted core's wiring on sense and force.
XCREP replica vssa cap_cmim w=12.05u l=12.05u   $ about 218 fF: 200 fF of route and npn, 18 fF of extracted core wiring
XRREP replica vssa vssa rppd w=0.5u l=16u b=0   $ about 8.6 kohm, the npn at 3 uA

* REFERENCE CAPACITORS
* The switched plate sits on sp with Cs_p. Its fall from vref to vssa then
* subtracts b Cr VREF from the sense charge, as the comparator wiring needs.
XCRP sp platep cap_cmim w=5.77u l=5.77u
XCRN sn platen cap_cmim w=5.77u l=5.77u

* INTEGRATING CAPACITORS
* The integrate switch sits on the summing-node side, so it opens at the
* virtual-ground voltage on both sides and its charge does not depend on the
* stored output.
XCIP1 ctopp on cap_cmim w=5.77u l=5.77u
XCIP2 ctopp on cap_cmim w=5.77u l=5.77u
XCIP3 ctopp on cap_cmim w=5.77u l=5.77u
XCIP4 ctopp on cap_cmim w=5.77u l=5.77u
XCIN1 ctopn op cap_cmim w=5.77u l=5.77u
XCIN2 ctopn op cap_cmim w=5.77u l=5.77u
XCIN3 ctopn op cap_cmim w=5.77u l=5.77u
XCIN4 ctopn op cap_cmim w=5.77u l=5.77u

* AUTOZERO SWITCHES
XMNAZP sp az on vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u   $ 1.5 kohm puts the Ron pole far above crossover
XMPAZP sp az_n on vdda sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMNAZN sn az op vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMPAZN sn az_n op vdda sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* INTEGRATE SWITCHES
XMNCIP sp ci ctopp vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u   $ below 3 kohm up to 1.9 V at ss_cold
XMPCIP sp ci_n ctopp vdda sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMNCIN sn ci ctopn vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMPCIN sn ci_n ctopn vdda sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* REFERENCE SWITCHES
* The n side repeats the p side's switches with both throws on vssa, so both
* summing nodes see the same plate transients.
XMNRVP platep rv vref vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u   $ plate settles in well under 1 ns
XMPRVP platep rv_n vref vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNRVN platen rv vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMPRVN platen rv_n vssa vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMNRGP platep rg vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u   $ NMOS alone at vssa
XMNRGN platen rg vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* WIRE LOADS
XCWSP sp vssa cparasitic c=20f   $ summing node, about 100 um of route
XCWSN sn vssa cparasitic c=20f
XCWFP ctopp vssa cparasitic c=5f   $ short strap to the switch
XCWFN ctopn vssa cparasitic c=5f
XCWOP op vssa cparasitic c=20f   $ output, about 100 um to the comparator
XCWON on vssa cparasitic c=20f

.ends integrator_network
