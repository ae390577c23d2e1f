* next stage of each output: a diode-connected NMOS through a 0 V ammeter
Vm0 iout0 l0 0
Vm1 iout1 l1 0
Vm2 iout2 l2 0
Vm3 iout3 l3 0
XL0 l0 l0 0 0 sg13_lv_nmos w=2u l=2u ng=1
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=2u ng=1
XL2 l2 l2 0 0 sg13_lv_nmos w=2u l=2u ng=1
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=2u ng=1
