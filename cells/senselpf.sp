.subckt senselpf in_p in_n out_p out_n vss

* SERIES RESISTORS
xr_p in_p out_p vss rppd w=2u l=57u b=0 $ 7.4 kOhm, with 370 ohm of source and 103 pF the pole is near 100 kHz
xr_n in_n out_n vss rppd w=2u l=57u b=0

* DIFFERENTIAL CAPACITOR
* Units alternate in orientation so that the bottom-plate parasitic loads both outputs equally.
xc1 out_p out_n cap_cmim w=70u l=70u $ 14 units of 7.36 pF, kT/C of 6.3 uV differential
xc2 out_n out_p cap_cmim w=70u l=70u
xc3 out_p out_n cap_cmim w=70u l=70u
xc4 out_n out_p cap_cmim w=70u l=70u
xc5 out_p out_n cap_cmim w=70u l=70u
xc6 out_n out_p cap_cmim w=70u l=70u
xc7 out_p out_n cap_cmim w=70u l=70u
xc8 out_n out_p cap_cmim w=70u l=70u
xc9 out_p out_n cap_cmim w=70u l=70u
xc10 out_n out_p cap_cmim w=70u l=70u
xc11 out_p out_n cap_cmim w=70u l=70u
xc12 out_n out_p cap_cmim w=70u l=70u
xc13 out_p out_n cap_cmim w=70u l=70u
xc14 out_n out_p cap_cmim w=70u l=70u

.ends senselpf
