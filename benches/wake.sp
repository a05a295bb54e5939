* wake - the reference alone from a 1 us supply ramp: IMON 150 us later (row wake_iref)
.include cells/iref.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* code 16
Xiref vdd 0 0 0 0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg reg vdd vss iref
vimon imon 0 0

* the bias outputs into diode loads as in the amplifier
XMs1 isrc1 isrc1 vss vss sg13_hv_nmos w=2.4u l=4u
XMs2 isrc2 isrc2 vss vss sg13_hv_nmos w=2.4u l=4u
XMs3 isrc3 isrc3 vss vss sg13_hv_nmos w=2.4u l=4u
XMk1 isnk1 isnk1 vdd vdd sg13_hv_pmos w=4u l=2u
XMk2 isnk2 isnk2 vdd vdd sg13_hv_pmos w=4u l=2u

.control
save i(vimon) v(hold)
tran 20n 150u uic
meas tran imon_end avg i(vimon) from=140u to=150u
let iref_ua = 1e6 * imon_end
echo "imon_ua = $&iref_ua"
.endc
.end
