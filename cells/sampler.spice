.subckt sampler inp inn thp thn ckp ckn outp outn vbn vcc gnd

* PREAMP LOADS
* 200 ohm keeps the loads near L1 with about 1.4 mA each (pair plus DAC common mode)
XRlp vcc thp gnd rppd w=2u l=1.27u
XRln vcc thn gnd rppd w=2u l=1.27u
Cwp thp gnd 8f   $ wire to the gain stage and three DAC drains, about 50 um
Cwn thn gnd 8f

* THRESHOLD PAIR
* Re plus both re and the HBT parasitics make 480 ohm, and with two tails the
* differential current is 2 vin/480, so DAC current on the loads acts as
* 0.24 mV/uA at the input. Each side runs at 1 mA so re is a small part of it
* and the threshold stays linear in the input out to 300 mV.
XQ1 thn inp e1 gnd npn13G2 Nx=1
XQ2 thp inn e2 gnd npn13G2 Nx=1
XRe e1 e2 gnd rppd w=2u l=2.55u
XMt1 e1 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMt2 e2 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* GAIN STAGE
* The latches remember their last decision (track-phase residue in the master and
* the slave's Miller kick onto the master at the decision edge). Gain of about 5
* ahead of the master divides that hysteresis as referred to the input.
XRgp vcc ap gnd rppd w=1u l=0.9u
XRgn vcc an gnd rppd w=1u l=0.9u
Cwgp ap gnd 4f   $ wire to the master, about 25 um
Cwgn an gnd 4f
XQ3 an thp eg gnd npn13G2 Nx=1
XQ4 ap thn eg gnd npn13G2 Nx=1
XMtg eg vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* MASTER OPEN WHILE CKP LOW, SLAVE WHILE CKP HIGH
Xm ap an ckn ckp mp mn vbn vcc gnd cml_latch
Xs mp mn ckp ckn outp outn vbn vcc gnd cml_latch
.ends sampler
