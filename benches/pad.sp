* pad: differential return loss of rx_pad loaded by the ctle

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref vdd vbn 100u
Xmref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
Vcal cal 0 0

* PORTS
* Differential 100 ohm port, AC coupled off chip as in the module.
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* DEVICE UNDER TEST
Xpad rxp rxn padp padn vcc 0 rx_pad
Xctle padp padn outp outn cal vbn vcc vdd 0 ctle

* SUMMER INPUT
* Two npn13G2 bases per side with 20 fF of wire, biased as the summer's main pair.
Xsa1 sca outp se vcc npn13G2 Nx=1
Xsb1 sca outp se vcc npn13G2 Nx=1
Xsa2 scb outn se vcc npn13G2 Nx=1
Xsb2 scb outn se vcc npn13G2 Nx=1
Xrsa vcc sca 0 rppd w=4u l=1.65u
Xrsb vcc scb 0 rppd w=4u l=1.65u
Xmst se vbn 0 0 sg13_hv_nmos w=5u l=0.5u m=30 as=1.45p ad=1.45p ps=10.58u pd=10.58u
Cwsp outp 0 20f                            $ CTLE to summer, about 100 um
Cwsn outn 0 20f

* REFERENCE LOADS
* A matched and a 2 x 100 ohm load through the same ports check the arithmetic.
Vmp mp 0 dc 0 ac 0.5
Vmn mn 0 dc 0 ac -0.5
Rmp mp mpp 50
Rmn mn mnn 50
Rml1 mpp 0 50
Rml2 mnn 0 50
Vkp kp 0 dc 0 ac 0.5
Vkn kn 0 dc 0 ac -0.5
Rkp kp kpp 50
Rkn kn knn 50
Rkl1 kpp 0 100
Rkl2 knn 0 100

.control
ac dec 100 50e6 8e9

* RETURN LOSS
let zd = (v(rxp) - v(rxn)) / ((v(sp) - v(cp)) / 50)
let rl = -db((zd - 100) / (zd + 100))
let zm = (v(mpp) - v(mnn)) / ((v(mp) - v(mpp)) / 50)
let rlm = -db(mag((zm - 100) / (zm + 100)) + 1e-9)
let zk = (v(kpp) - v(knn)) / ((v(kp) - v(kpp)) / 50)
let rlk = -db((zk - 100) / (zk + 100))
let rl_worst = -1
let rlk_worst = -1
let rlm_worst = -1
meas ac rlm_worst min rlm from=50e6 to=8e9
meas ac rl_worst min rl from=50e6 to=8e9

* CAPACITANCE PER SIDE
let cside = 2e15 * imag(1 / zd) / (2 * pi * frequency)
let cside_ff = 0
meas ac cside_ff find cside at=2e9
meas ac rlk_worst min rlk from=50e6 to=8e9

* FIGURES
echo "return_loss_db = $&rl_worst"
echo "pad_cap_ff = $&cside_ff"
echo "check_100ohm_db = $&rlm_worst"
echo "check_200ohm_db = $&rlk_worst"
.endc
.end
