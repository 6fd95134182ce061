* startup stand-in that never starts: on in the .op, no unit current after either PD release
vavdd avdd 0 1.8
vpd pd 0 pwl(0 0 10u 1.8 12u 1.8 12.0005u 0 15u 0 15.0005u 1.8 17u 1.8 17.0005u 0)
rvbn vbn 0 1meg

* dc values: the on state that the deck's .op reads
vtail tail1 0 1
Vunit tail1 tail1_unit 0
iunit tail1_unit 0 dc 20u pwl(0 0 19.5u 0)

* bias cell: 40 uA on, 0.1 uA in PD
Vibias avdd avdd_bias 0
ibias avdd_bias 0 dc 40u pwl(0 0.1u 12u 0.1u 12.0005u 40u 15u 40u 15.0005u 0.1u 17u 0.1u 17.0005u 40u)
