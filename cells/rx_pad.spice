.subckt rx_pad rxp rxn padp padn vcc gnd

* PAD AND ESD
Cpadp rxp gnd 200f                         $ bond pad, the kit's bondpad model is empty
Cpadn rxn gnd 200f
Xesdup vcc rxp gnd diodevdd_2kv
Xesddp vcc rxp gnd diodevss_2kv
Xesdun vcc rxn gnd diodevdd_2kv
Xesddn vcc rxn gnd diodevss_2kv

* TERMINATION
Xtermp rxp vcm gnd rppd w=8u l=1.27u       $ 50 ohm, wide so the contact heads stay a small share
Xtermn rxn vcm gnd rppd w=8u l=1.27u

* COMMON MODE
* The line is AC coupled off chip, so the divider sets the CTLE input at 0.79 vcc
* with its base current. A lower level lets the pair exceed 1.6 V Vce at 2.625 V and 0 C.
Xcmtop vcc vcm gnd rppd w=1u l=18.5u       $ 4.9 k, about 100 uA with the lower leg
Xcmbot vcm gnd gnd rppd w=1u l=77u         $ 20.1 k
Xcmdec vcm gnd cap_cmim w=30u l=30u        $ 1.35 pF, holds vcm against the common-mode edge current

* WIRE TO CTLE
Rwirep rxp padp 0.3                        $ 60 um of TopMetal2 at 3 um width
Rwiren rxn padn 0.3
Cwirep padp gnd 12f                        $ 60 um pad to CTLE at about 0.2 fF/um
Cwiren padn gnd 12f

.ends rx_pad
