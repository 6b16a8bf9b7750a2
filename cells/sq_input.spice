* Square-law input converter
.subckt sq_input vss vin d en

* converter, the bias generator's unit device, so beta tracks the constant-gm reference
xmc s vin vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* drain opened while en is low
xms d en s vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ wide and short, so its drop is small against the drain headroom
.ends sq_input
