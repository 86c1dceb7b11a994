* ============================================================================
* column_sources.sp  Supply, references and pixel line of the column
* ============================================================================

* ---------------------------------------------------------------- supply
* The supply ramps from zero, so every bench starts the column from power-up.
Vsupply   vdd_source  0           PWL(0 0  200n {vdd})
Rsupply   vdd_source  vdd         1

* ---------------------------------------------------------------- references
Vvrp      vrp_source  0           PWL(0 0  200n 1.30)
Vvcm      vcm_source  0           PWL(0 0  200n 0.86)
Vvrn      vrn_source  0           PWL(0 0  200n 0.42)
Vvthp     vthp_source 0           PWL(0 0  200n 0.97)
Vvthn     vthn_source 0           PWL(0 0  200n 0.75)
Vvcmi     vcmi_source 0           PWL(0 0  200n 0.46)
Rvrp      vrp_source  vrp         200
Rvcm      vcm_source  vcm         200
Rvrn      vrn_source  vrn         200
Rvthp     vthp_source vthp        200
Rvthn     vthn_source vthn        200
Rvcmi     vcmi_source vcmi        200

* ---------------------------------------------------------------- bias
* Drawn from the column supply, so the measured power includes it.
* A corner that sets iref overrides this default, since signoff places the
* corner's parameters after the deck.
.param iref = 10u
Iref      vdd         iref        PWL(0 0  200n {iref})

* ---------------------------------------------------------------- pixel line
* Follower output resistance onto the loaded column line. The source node
* pixel comes from the stimulus of each bench.
Rpixel    pixel       vin         5k
Cline     vin         0           2p
Isink     vin         0           5u
