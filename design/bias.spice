.subckt bias ibias vref vtrip vrelease ib_csa ib_shaper ib_trigger ib_peak ib_buffer ib_overload vdda vss

* MASTER MIRROR
xmn0 ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u       $ 10 uA diode
xmn1 vpb ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn2 vpc ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp0 vpb vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u       $ unit PMOS source
xmpcd vpc vpc vdda vdda sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ cascode gate, VSG plus 0.4 V

* OUTPUTS
xmo1 no1 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc1 ib_csa vpc no1 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo2 no2 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc2 ib_shaper vpc no2 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo3 no3 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc3 ib_trigger vpc no3 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo4 no4 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc4 ib_peak vpc no4 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo5 no5 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc5 ib_buffer vpc no5 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo8 no8 vpb vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 2 uA
xmc8 ib_overload vpc no8 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CSA REFERENCE
xmo6 no6 vpb vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc6 vref vpc no6 vdda sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrref vref vss vss rppd w=1u l=122.7u    $ 32 kohm, 0.32 V
xcref vref vss cap_cmim w=36u l=36u      $ 2 pF filter

* OVERLOAD LEVELS
* A fifth of vref's current in a string of the same resistor starts from a copy of vref, so both taps
* follow the CSA baseline over the corners.
xmo7 no7 vpb vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 2 uA, a fifth of xmo6
xmc7 vtrip vpc no7 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrtrip vtrip vrelease vss rppd w=1u l=483u    $ 125 kohm, 0.27 V
xrrel vrelease vss vss rppd w=1u l=870u       $ 224 kohm, 0.49 V
xctrip vtrip vss cap_cmim w=10u l=10u         $ 150 fF, holds the tap while the comparator switches
xcrel vrelease vss cap_cmim w=10u l=10u
.ends
