* Square-law input converter
.subckt sq_input vss vin d en

* converter, 0.3u by 20u
* Half the beta of a 0.3u by 10u device, with twice the I0, gives the same gm at half the converter
* current, which the mirrors and square-root cells copy about five times over.
* The 30 kOhm in its source flattens its law over the input range. At -40 C the bare device's
* beta rises by 11 % from 1.2 V to 1.5 V, and the drop on the resistor takes that to about 5 %.
xmc s vin sr vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* degeneration, four rppd segments
xrs1 sr r1 vss rppd w=0.5u l=14.4u b=0
xrs2 r1 r2 vss rppd w=0.5u l=14.4u b=0
xrs3 r2 r3 vss rppd w=0.5u l=14.4u b=0
xrs4 r3 vss vss rppd w=0.5u l=14.4u b=0

* drain opened while en is low
xms d en s vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ wide and short, so its drop is small against the drain headroom
.ends sq_input
