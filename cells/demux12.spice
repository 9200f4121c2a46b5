.subckt demux12 dp dn ckp ckn ap an bp bn vbn vcc gnd units=10

* BRANCH A, FLIP-FLOP ON THE RISING CKP
Xam dp dn ckn ckp amp amn vbn vcc gnd cml_latch units={units}
Xas amp amn ckp ckn ap an vbn vcc gnd cml_latch units={units}

* BRANCH B, SAMPLED ON THE FALLING CKP
* the third latch moves the earlier bit onto the rising edge, so a and b change together
Xb1 dp dn ckp ckn b1p b1n vbn vcc gnd cml_latch units={units}
Xb2 b1p b1n ckn ckp b2p b2n vbn vcc gnd cml_latch units={units}
Xb3 b2p b2n ckp ckn bp bn vbn vcc gnd cml_latch units={units}
.ends demux12
