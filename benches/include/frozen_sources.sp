* ============================================================================
* frozen_sources.sp  Supply, references and pixel line for frozen benches
* ============================================================================

* Every bench resistor is noiseless, so .noise sees the column alone. The
* 5 kohm stands for the pixel follower, whose noise is not the column's.

* ---------------------------------------------------------------- supply
Vsupply       vdd          0            dc {vdd}  ac 0
Egate         vgate        0            vdd        0   1

* ---------------------------------------------------------------- references
Vvrp          vrp_source   0            1.30
Vvcm          vcm_source   0            0.86
Vvrn          vrn_source   0            0.42
Vvthp         vthp_source  0            0.97
Vvthn         vthn_source  0            0.75
Vvcmi         vcmi_source  0            0.46
Rvrp          vrp_source   vrp          200   noisy=0
Rvcm          vcm_source   vcm          200   noisy=0
Rvrn          vrn_source   vrn          200   noisy=0
Rvthp         vthp_source  vthp         200   noisy=0
Rvthn         vthn_source  vthn         200   noisy=0
Rvcmi         vcmi_source  vcmi         200   noisy=0

* ---------------------------------------------------------------- bias
* A corner that sets iref overrides this default, since signoff places the
* corner's parameters after the deck.
.param iref = 10u
Iref          vdd          iref         {iref}

* ---------------------------------------------------------------- pixel line
Vpixel        pixel        0            0.9
Rpixel        pixel        vin          5k    noisy=0
Cline         vin          0            2p
Isink         vin          0            5u

* ---------------------------------------------------------------- DC closure
* A capacitive loop has no DC path, so the 1 GH inductor closes it from Y to X
* for the operating point only. Vlevel then sets Y at X plus its value. With
* the reset switch on, the bench sets Vlevel to zero.
Lclose        y            close        1G
Vlevel        close        x            0.4
