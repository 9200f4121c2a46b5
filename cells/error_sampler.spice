.subckt error_sampler inp inn thp thn ckp ckn outp outn vbn vcc gnd

* PREAMP LOADS
* The error level's x8 DAC and the x4 trim put twelve cascode drains on each load, against eight on a data sampler's,
* and at 200 ohm the load then still held the bit before at the next decision. 100 ohm halves that
* time constant, and the shared 50 ohm keeps the common mode of the 200 ohm loads.
XRc vcc thc gnd rppd w=8u l=1.27u
XRlp thc thp gnd rppd w=4u l=1.27u
XRln thc thn gnd rppd w=4u l=1.27u
Cwp thp gnd 8f   $ wire to the gain stage and twelve DAC drains, about 50 um
Cwn thn gnd 8f

* THRESHOLD PAIR
XQ1 thn inp e1 gnd npn13G2 Nx=1
XQ2 thp inn e2 gnd npn13G2 Nx=1
XRe e1 e2 gnd rppd w=2u l=2.55u
XMt1 e1 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMt2 e2 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* GAIN STAGE
* Twice a data sampler's tail doubles its gain at the same load time constant, so the gain ahead
* of the master, and with it the latch's offset and memory at the input, is a data sampler's. The
* pair is twice as long, at a data sampler's current density: at Nx=1 one seed of the offset bench
* drifted by tens of mV in its slow sweeps, which we take to be self-heating.
XRgp vcc ap gnd rppd w=1u l=0.9u
XRgn vcc an gnd rppd w=1u l=0.9u
Cwgp ap gnd 4f   $ wire to the master, about 25 um
Cwgn an gnd 4f
XQ3 an thp eg gnd npn13G2 Nx=2
XQ4 ap thn eg gnd npn13G2 Nx=2
XMtg eg vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* LATCHES
Xm ap an ckn ckp mp mn vbn vcc gnd cml_latch
Xs mp mn ckp ckn outp outn vbn vcc gnd cml_latch
.ends error_sampler
