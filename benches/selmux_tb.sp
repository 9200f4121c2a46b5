* sel_mux pair in the unrolled loop at 8 GHz, with forced sides

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vcce vcce 0 {vdd}
Vcco vcco 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Vddm vddm 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias

* LINE LOAD
* a forced tail's gate takes its charge from vbn, so the line carries the lane's
* 400 data-path units as it will in the lane
Vload ld 0 1.0
XMload ld vbn 0 0 sg13_hv_nmos w=5u l=0.5u m=400 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CLOCK AT L2, 50 OHM, 20 PS EDGES, CKP RISING CROSSINGS AT 10P + K*125P
.param ckhi={vdd-0.9} cklo={vdd-1.2}
Vckp ckps 0 pulse({cklo} {ckhi} 0 20p 20p 42.5p 125p)
Vckn ckns 0 pulse({ckhi} {cklo} 0 20p 20p 42.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* SAMPLER OUTPUTS AT L1 THROUGH 50 OHM
* Even data cross 9 ps after the rising ckp and odd data 9 ps after the falling
* one, the sampler's clock to Q. In the first 24 periods each bit is either strong
* (both samplers agree) or split, where only the sampler that the previous bit
* selects holds the right decision. From period 24 the two samplers always differ,
* for the forced checks, which start 4 periods after each change of the forcing.
Vaep aeps 0 pwl(0 {vdd} 134p {vdd} 154p {vdd-0.3} 259p {vdd-0.3} 279p {vdd-0.3} 384p {vdd-0.3} 404p
+ {vdd-0.3} 509p {vdd-0.3} 529p {vdd} 634p {vdd} 654p {vdd} 759p {vdd} 779p {vdd} 884p {vdd} 904p
+ {vdd} 1009p {vdd} 1029p {vdd-0.3} 1134p {vdd-0.3} 1154p {vdd-0.3} 1259p {vdd-0.3} 1279p {vdd}
+ 1384p {vdd} 1404p {vdd-0.3} 1509p {vdd-0.3} 1529p {vdd} 1634p {vdd} 1654p {vdd-0.3} 1759p
+ {vdd-0.3} 1779p {vdd-0.3} 1884p {vdd-0.3} 1904p {vdd-0.3} 2009p {vdd-0.3} 2029p {vdd} 2134p {vdd}
+ 2154p {vdd-0.3} 2259p {vdd-0.3} 2279p {vdd} 2384p {vdd} 2404p {vdd} 2509p {vdd} 2529p {vdd} 2634p
+ {vdd} 2654p {vdd} 2759p {vdd} 2779p {vdd} 2884p {vdd} 2904p {vdd-0.3} 3009p {vdd-0.3} 3029p
+ {vdd-0.3} 3134p {vdd-0.3} 3154p {vdd} 3259p {vdd} 3279p {vdd} 3384p {vdd} 3404p {vdd} 3509p {vdd}
+ 3529p {vdd-0.3} 3634p {vdd-0.3} 3654p {vdd-0.3} 3759p {vdd-0.3} 3779p {vdd-0.3} 3884p {vdd-0.3}
+ 3904p {vdd} 4009p {vdd} 4029p {vdd-0.3} 4134p {vdd-0.3} 4154p {vdd} 4259p {vdd} 4279p {vdd} 4384p
+ {vdd} 4404p {vdd-0.3} 4509p {vdd-0.3} 4529p {vdd} 4634p {vdd} 4654p {vdd-0.3} 4759p {vdd-0.3}
+ 4779p {vdd} 4884p {vdd} 4904p {vdd} 5009p {vdd} 5029p {vdd} 5134p {vdd} 5154p {vdd} 5259p {vdd}
+ 5279p {vdd-0.3} 5384p {vdd-0.3} 5404p {vdd} 5509p {vdd} 5529p {vdd-0.3} 5634p {vdd-0.3} 5654p
+ {vdd-0.3} 5759p {vdd-0.3} 5779p {vdd} 5884p {vdd} 5904p {vdd})
Vaen aens 0 pwl(0 {vdd-0.3} 134p {vdd-0.3} 154p {vdd} 259p {vdd} 279p {vdd} 384p {vdd} 404p {vdd}
+ 509p {vdd} 529p {vdd-0.3} 634p {vdd-0.3} 654p {vdd-0.3} 759p {vdd-0.3} 779p {vdd-0.3} 884p
+ {vdd-0.3} 904p {vdd-0.3} 1009p {vdd-0.3} 1029p {vdd} 1134p {vdd} 1154p {vdd} 1259p {vdd} 1279p
+ {vdd-0.3} 1384p {vdd-0.3} 1404p {vdd} 1509p {vdd} 1529p {vdd-0.3} 1634p {vdd-0.3} 1654p {vdd}
+ 1759p {vdd} 1779p {vdd} 1884p {vdd} 1904p {vdd} 2009p {vdd} 2029p {vdd-0.3} 2134p {vdd-0.3} 2154p
+ {vdd} 2259p {vdd} 2279p {vdd-0.3} 2384p {vdd-0.3} 2404p {vdd-0.3} 2509p {vdd-0.3} 2529p {vdd-0.3}
+ 2634p {vdd-0.3} 2654p {vdd-0.3} 2759p {vdd-0.3} 2779p {vdd-0.3} 2884p {vdd-0.3} 2904p {vdd} 3009p
+ {vdd} 3029p {vdd} 3134p {vdd} 3154p {vdd-0.3} 3259p {vdd-0.3} 3279p {vdd-0.3} 3384p {vdd-0.3}
+ 3404p {vdd-0.3} 3509p {vdd-0.3} 3529p {vdd} 3634p {vdd} 3654p {vdd} 3759p {vdd} 3779p {vdd} 3884p
+ {vdd} 3904p {vdd-0.3} 4009p {vdd-0.3} 4029p {vdd} 4134p {vdd} 4154p {vdd-0.3} 4259p {vdd-0.3}
+ 4279p {vdd-0.3} 4384p {vdd-0.3} 4404p {vdd} 4509p {vdd} 4529p {vdd-0.3} 4634p {vdd-0.3} 4654p
+ {vdd} 4759p {vdd} 4779p {vdd-0.3} 4884p {vdd-0.3} 4904p {vdd-0.3} 5009p {vdd-0.3} 5029p {vdd-0.3}
+ 5134p {vdd-0.3} 5154p {vdd-0.3} 5259p {vdd-0.3} 5279p {vdd} 5384p {vdd} 5404p {vdd-0.3} 5509p
+ {vdd-0.3} 5529p {vdd} 5634p {vdd} 5654p {vdd} 5759p {vdd} 5779p {vdd-0.3} 5884p {vdd-0.3} 5904p
+ {vdd-0.3})
Vbep beps 0 pwl(0 {vdd} 134p {vdd} 154p {vdd} 259p {vdd} 279p {vdd-0.3} 384p {vdd-0.3} 404p {vdd}
+ 509p {vdd} 529p {vdd-0.3} 634p {vdd-0.3} 654p {vdd-0.3} 759p {vdd-0.3} 779p {vdd} 884p {vdd} 904p
+ {vdd-0.3} 1009p {vdd-0.3} 1029p {vdd} 1134p {vdd} 1154p {vdd-0.3} 1259p {vdd-0.3} 1279p {vdd-0.3}
+ 1384p {vdd-0.3} 1404p {vdd-0.3} 1509p {vdd-0.3} 1529p {vdd-0.3} 1634p {vdd-0.3} 1654p {vdd} 1759p
+ {vdd} 1779p {vdd} 1884p {vdd} 1904p {vdd} 2009p {vdd} 2029p {vdd-0.3} 2134p {vdd-0.3} 2154p {vdd}
+ 2259p {vdd} 2279p {vdd-0.3} 2384p {vdd-0.3} 2404p {vdd-0.3} 2509p {vdd-0.3} 2529p {vdd} 2634p
+ {vdd} 2654p {vdd} 2759p {vdd} 2779p {vdd-0.3} 2884p {vdd-0.3} 2904p {vdd} 3009p {vdd} 3029p {vdd}
+ 3134p {vdd} 3154p {vdd-0.3} 3259p {vdd-0.3} 3279p {vdd-0.3} 3384p {vdd-0.3} 3404p {vdd-0.3} 3509p
+ {vdd-0.3} 3529p {vdd} 3634p {vdd} 3654p {vdd} 3759p {vdd} 3779p {vdd} 3884p {vdd} 3904p {vdd-0.3}
+ 4009p {vdd-0.3} 4029p {vdd} 4134p {vdd} 4154p {vdd-0.3} 4259p {vdd-0.3} 4279p {vdd-0.3} 4384p
+ {vdd-0.3} 4404p {vdd} 4509p {vdd} 4529p {vdd-0.3} 4634p {vdd-0.3} 4654p {vdd} 4759p {vdd} 4779p
+ {vdd-0.3} 4884p {vdd-0.3} 4904p {vdd-0.3} 5009p {vdd-0.3} 5029p {vdd-0.3} 5134p {vdd-0.3} 5154p
+ {vdd-0.3} 5259p {vdd-0.3} 5279p {vdd} 5384p {vdd} 5404p {vdd-0.3} 5509p {vdd-0.3} 5529p {vdd}
+ 5634p {vdd} 5654p {vdd} 5759p {vdd} 5779p {vdd-0.3} 5884p {vdd-0.3} 5904p {vdd-0.3})
Vben bens 0 pwl(0 {vdd-0.3} 134p {vdd-0.3} 154p {vdd-0.3} 259p {vdd-0.3} 279p {vdd} 384p {vdd} 404p
+ {vdd-0.3} 509p {vdd-0.3} 529p {vdd} 634p {vdd} 654p {vdd} 759p {vdd} 779p {vdd-0.3} 884p {vdd-0.3}
+ 904p {vdd} 1009p {vdd} 1029p {vdd-0.3} 1134p {vdd-0.3} 1154p {vdd} 1259p {vdd} 1279p {vdd} 1384p
+ {vdd} 1404p {vdd} 1509p {vdd} 1529p {vdd} 1634p {vdd} 1654p {vdd-0.3} 1759p {vdd-0.3} 1779p
+ {vdd-0.3} 1884p {vdd-0.3} 1904p {vdd-0.3} 2009p {vdd-0.3} 2029p {vdd} 2134p {vdd} 2154p {vdd-0.3}
+ 2259p {vdd-0.3} 2279p {vdd} 2384p {vdd} 2404p {vdd} 2509p {vdd} 2529p {vdd-0.3} 2634p {vdd-0.3}
+ 2654p {vdd-0.3} 2759p {vdd-0.3} 2779p {vdd} 2884p {vdd} 2904p {vdd-0.3} 3009p {vdd-0.3} 3029p
+ {vdd-0.3} 3134p {vdd-0.3} 3154p {vdd} 3259p {vdd} 3279p {vdd} 3384p {vdd} 3404p {vdd} 3509p {vdd}
+ 3529p {vdd-0.3} 3634p {vdd-0.3} 3654p {vdd-0.3} 3759p {vdd-0.3} 3779p {vdd-0.3} 3884p {vdd-0.3}
+ 3904p {vdd} 4009p {vdd} 4029p {vdd-0.3} 4134p {vdd-0.3} 4154p {vdd} 4259p {vdd} 4279p {vdd} 4384p
+ {vdd} 4404p {vdd-0.3} 4509p {vdd-0.3} 4529p {vdd} 4634p {vdd} 4654p {vdd-0.3} 4759p {vdd-0.3}
+ 4779p {vdd} 4884p {vdd} 4904p {vdd} 5009p {vdd} 5029p {vdd} 5134p {vdd} 5154p {vdd} 5259p {vdd}
+ 5279p {vdd-0.3} 5384p {vdd-0.3} 5404p {vdd} 5509p {vdd} 5529p {vdd-0.3} 5634p {vdd-0.3} 5654p
+ {vdd-0.3} 5759p {vdd-0.3} 5779p {vdd} 5884p {vdd} 5904p {vdd})
Vaop aops 0 pwl(0 {vdd-0.3} 196.5p {vdd-0.3} 216.5p {vdd-0.3} 321.5p {vdd-0.3} 341.5p {vdd} 446.5p
+ {vdd} 466.5p {vdd-0.3} 571.5p {vdd-0.3} 591.5p {vdd} 696.5p {vdd} 716.5p {vdd} 821.5p {vdd} 841.5p
+ {vdd-0.3} 946.5p {vdd-0.3} 966.5p {vdd-0.3} 1071.5p {vdd-0.3} 1091.5p {vdd-0.3} 1196.5p {vdd-0.3}
+ 1216.5p {vdd-0.3} 1321.5p {vdd-0.3} 1341.5p {vdd-0.3} 1446.5p {vdd-0.3} 1466.5p {vdd-0.3} 1571.5p
+ {vdd-0.3} 1591.5p {vdd} 1696.5p {vdd} 1716.5p {vdd} 1821.5p {vdd} 1841.5p {vdd} 1946.5p {vdd}
+ 1966.5p {vdd-0.3} 2071.5p {vdd-0.3} 2091.5p {vdd} 2196.5p {vdd} 2216.5p {vdd-0.3} 2321.5p
+ {vdd-0.3} 2341.5p {vdd-0.3} 2446.5p {vdd-0.3} 2466.5p {vdd-0.3} 2571.5p {vdd-0.3} 2591.5p {vdd}
+ 2696.5p {vdd} 2716.5p {vdd} 2821.5p {vdd} 2841.5p {vdd} 2946.5p {vdd} 2966.5p {vdd-0.3} 3071.5p
+ {vdd-0.3} 3091.5p {vdd-0.3} 3196.5p {vdd-0.3} 3216.5p {vdd} 3321.5p {vdd} 3341.5p {vdd} 3446.5p
+ {vdd} 3466.5p {vdd-0.3} 3571.5p {vdd-0.3} 3591.5p {vdd} 3696.5p {vdd} 3716.5p {vdd} 3821.5p {vdd}
+ 3841.5p {vdd} 3946.5p {vdd} 3966.5p {vdd-0.3} 4071.5p {vdd-0.3} 4091.5p {vdd} 4196.5p {vdd}
+ 4216.5p {vdd} 4321.5p {vdd} 4341.5p {vdd} 4446.5p {vdd} 4466.5p {vdd-0.3} 4571.5p {vdd-0.3}
+ 4591.5p {vdd} 4696.5p {vdd} 4716.5p {vdd-0.3} 4821.5p {vdd-0.3} 4841.5p {vdd} 4946.5p {vdd}
+ 4966.5p {vdd} 5071.5p {vdd} 5091.5p {vdd-0.3} 5196.5p {vdd-0.3} 5216.5p {vdd} 5321.5p {vdd}
+ 5341.5p {vdd-0.3} 5446.5p {vdd-0.3} 5466.5p {vdd-0.3} 5571.5p {vdd-0.3} 5591.5p {vdd} 5696.5p
+ {vdd} 5716.5p {vdd-0.3} 5821.5p {vdd-0.3} 5841.5p {vdd} 5946.5p {vdd} 5966.5p {vdd-0.3})
Vaon aons 0 pwl(0 {vdd} 196.5p {vdd} 216.5p {vdd} 321.5p {vdd} 341.5p {vdd-0.3} 446.5p {vdd-0.3}
+ 466.5p {vdd} 571.5p {vdd} 591.5p {vdd-0.3} 696.5p {vdd-0.3} 716.5p {vdd-0.3} 821.5p {vdd-0.3}
+ 841.5p {vdd} 946.5p {vdd} 966.5p {vdd} 1071.5p {vdd} 1091.5p {vdd} 1196.5p {vdd} 1216.5p {vdd}
+ 1321.5p {vdd} 1341.5p {vdd} 1446.5p {vdd} 1466.5p {vdd} 1571.5p {vdd} 1591.5p {vdd-0.3} 1696.5p
+ {vdd-0.3} 1716.5p {vdd-0.3} 1821.5p {vdd-0.3} 1841.5p {vdd-0.3} 1946.5p {vdd-0.3} 1966.5p {vdd}
+ 2071.5p {vdd} 2091.5p {vdd-0.3} 2196.5p {vdd-0.3} 2216.5p {vdd} 2321.5p {vdd} 2341.5p {vdd}
+ 2446.5p {vdd} 2466.5p {vdd} 2571.5p {vdd} 2591.5p {vdd-0.3} 2696.5p {vdd-0.3} 2716.5p {vdd-0.3}
+ 2821.5p {vdd-0.3} 2841.5p {vdd-0.3} 2946.5p {vdd-0.3} 2966.5p {vdd} 3071.5p {vdd} 3091.5p {vdd}
+ 3196.5p {vdd} 3216.5p {vdd-0.3} 3321.5p {vdd-0.3} 3341.5p {vdd-0.3} 3446.5p {vdd-0.3} 3466.5p
+ {vdd} 3571.5p {vdd} 3591.5p {vdd-0.3} 3696.5p {vdd-0.3} 3716.5p {vdd-0.3} 3821.5p {vdd-0.3}
+ 3841.5p {vdd-0.3} 3946.5p {vdd-0.3} 3966.5p {vdd} 4071.5p {vdd} 4091.5p {vdd-0.3} 4196.5p
+ {vdd-0.3} 4216.5p {vdd-0.3} 4321.5p {vdd-0.3} 4341.5p {vdd-0.3} 4446.5p {vdd-0.3} 4466.5p {vdd}
+ 4571.5p {vdd} 4591.5p {vdd-0.3} 4696.5p {vdd-0.3} 4716.5p {vdd} 4821.5p {vdd} 4841.5p {vdd-0.3}
+ 4946.5p {vdd-0.3} 4966.5p {vdd-0.3} 5071.5p {vdd-0.3} 5091.5p {vdd} 5196.5p {vdd} 5216.5p
+ {vdd-0.3} 5321.5p {vdd-0.3} 5341.5p {vdd} 5446.5p {vdd} 5466.5p {vdd} 5571.5p {vdd} 5591.5p
+ {vdd-0.3} 5696.5p {vdd-0.3} 5716.5p {vdd} 5821.5p {vdd} 5841.5p {vdd-0.3} 5946.5p {vdd-0.3}
+ 5966.5p {vdd})
Vbop bops 0 pwl(0 {vdd-0.3} 196.5p {vdd-0.3} 216.5p {vdd-0.3} 321.5p {vdd-0.3} 341.5p {vdd-0.3}
+ 446.5p {vdd-0.3} 466.5p {vdd} 571.5p {vdd} 591.5p {vdd-0.3} 696.5p {vdd-0.3} 716.5p {vdd} 821.5p
+ {vdd} 841.5p {vdd-0.3} 946.5p {vdd-0.3} 966.5p {vdd-0.3} 1071.5p {vdd-0.3} 1091.5p {vdd-0.3}
+ 1196.5p {vdd-0.3} 1216.5p {vdd-0.3} 1321.5p {vdd-0.3} 1341.5p {vdd} 1446.5p {vdd} 1466.5p
+ {vdd-0.3} 1571.5p {vdd-0.3} 1591.5p {vdd-0.3} 1696.5p {vdd-0.3} 1716.5p {vdd-0.3} 1821.5p
+ {vdd-0.3} 1841.5p {vdd-0.3} 1946.5p {vdd-0.3} 1966.5p {vdd} 2071.5p {vdd} 2091.5p {vdd-0.3}
+ 2196.5p {vdd-0.3} 2216.5p {vdd} 2321.5p {vdd} 2341.5p {vdd-0.3} 2446.5p {vdd-0.3} 2466.5p {vdd}
+ 2571.5p {vdd} 2591.5p {vdd-0.3} 2696.5p {vdd-0.3} 2716.5p {vdd-0.3} 2821.5p {vdd-0.3} 2841.5p
+ {vdd-0.3} 2946.5p {vdd-0.3} 2966.5p {vdd-0.3} 3071.5p {vdd-0.3} 3091.5p {vdd} 3196.5p {vdd}
+ 3216.5p {vdd-0.3} 3321.5p {vdd-0.3} 3341.5p {vdd-0.3} 3446.5p {vdd-0.3} 3466.5p {vdd} 3571.5p
+ {vdd} 3591.5p {vdd-0.3} 3696.5p {vdd-0.3} 3716.5p {vdd-0.3} 3821.5p {vdd-0.3} 3841.5p {vdd-0.3}
+ 3946.5p {vdd-0.3} 3966.5p {vdd} 4071.5p {vdd} 4091.5p {vdd-0.3} 4196.5p {vdd-0.3} 4216.5p
+ {vdd-0.3} 4321.5p {vdd-0.3} 4341.5p {vdd-0.3} 4446.5p {vdd-0.3} 4466.5p {vdd} 4571.5p {vdd}
+ 4591.5p {vdd-0.3} 4696.5p {vdd-0.3} 4716.5p {vdd} 4821.5p {vdd} 4841.5p {vdd-0.3} 4946.5p
+ {vdd-0.3} 4966.5p {vdd-0.3} 5071.5p {vdd-0.3} 5091.5p {vdd} 5196.5p {vdd} 5216.5p {vdd-0.3}
+ 5321.5p {vdd-0.3} 5341.5p {vdd} 5446.5p {vdd} 5466.5p {vdd} 5571.5p {vdd} 5591.5p {vdd-0.3}
+ 5696.5p {vdd-0.3} 5716.5p {vdd} 5821.5p {vdd} 5841.5p {vdd-0.3} 5946.5p {vdd-0.3} 5966.5p {vdd})
Vbon bons 0 pwl(0 {vdd} 196.5p {vdd} 216.5p {vdd} 321.5p {vdd} 341.5p {vdd} 446.5p {vdd} 466.5p
+ {vdd-0.3} 571.5p {vdd-0.3} 591.5p {vdd} 696.5p {vdd} 716.5p {vdd-0.3} 821.5p {vdd-0.3} 841.5p
+ {vdd} 946.5p {vdd} 966.5p {vdd} 1071.5p {vdd} 1091.5p {vdd} 1196.5p {vdd} 1216.5p {vdd} 1321.5p
+ {vdd} 1341.5p {vdd-0.3} 1446.5p {vdd-0.3} 1466.5p {vdd} 1571.5p {vdd} 1591.5p {vdd} 1696.5p {vdd}
+ 1716.5p {vdd} 1821.5p {vdd} 1841.5p {vdd} 1946.5p {vdd} 1966.5p {vdd-0.3} 2071.5p {vdd-0.3}
+ 2091.5p {vdd} 2196.5p {vdd} 2216.5p {vdd-0.3} 2321.5p {vdd-0.3} 2341.5p {vdd} 2446.5p {vdd}
+ 2466.5p {vdd-0.3} 2571.5p {vdd-0.3} 2591.5p {vdd} 2696.5p {vdd} 2716.5p {vdd} 2821.5p {vdd}
+ 2841.5p {vdd} 2946.5p {vdd} 2966.5p {vdd} 3071.5p {vdd} 3091.5p {vdd-0.3} 3196.5p {vdd-0.3}
+ 3216.5p {vdd} 3321.5p {vdd} 3341.5p {vdd} 3446.5p {vdd} 3466.5p {vdd-0.3} 3571.5p {vdd-0.3}
+ 3591.5p {vdd} 3696.5p {vdd} 3716.5p {vdd} 3821.5p {vdd} 3841.5p {vdd} 3946.5p {vdd} 3966.5p
+ {vdd-0.3} 4071.5p {vdd-0.3} 4091.5p {vdd} 4196.5p {vdd} 4216.5p {vdd} 4321.5p {vdd} 4341.5p {vdd}
+ 4446.5p {vdd} 4466.5p {vdd-0.3} 4571.5p {vdd-0.3} 4591.5p {vdd} 4696.5p {vdd} 4716.5p {vdd-0.3}
+ 4821.5p {vdd-0.3} 4841.5p {vdd} 4946.5p {vdd} 4966.5p {vdd} 5071.5p {vdd} 5091.5p {vdd-0.3}
+ 5196.5p {vdd-0.3} 5216.5p {vdd} 5321.5p {vdd} 5341.5p {vdd-0.3} 5446.5p {vdd-0.3} 5466.5p
+ {vdd-0.3} 5571.5p {vdd-0.3} 5591.5p {vdd} 5696.5p {vdd} 5716.5p {vdd-0.3} 5821.5p {vdd-0.3}
+ 5841.5p {vdd} 5946.5p {vdd} 5966.5p {vdd-0.3})
Raep aeps aep 50
Raen aens aen 50
Rbep beps bep 50
Rben bens ben 50
Raop aops aop 50
Raon aons aon 50
Rbop bops bop 50
Rbon bons bon 50

* FORCING, F0 OVER PERIODS 24 TO 35, F1 OVER 36 TO 47
Vf0 f0 0 pwl(0 0 2960p 0 2980p {vdd_cmos} 4460p {vdd_cmos} 4480p 0)
Vf1 f1 0 pwl(0 0 4460p 0 4480p {vdd_cmos})

* THE LOOP, EACH MUX SELECTED BY THE OTHER'S OUTPUT
Xe aep aen bep ben oop oon ckp ckn oep oen f0 f1 vbn vcce vddm 0 sel_mux
Xo aop aon bop bon oep oen ckn ckp oop oon f0 f1 vbn vcco vddm 0 sel_mux

* OUTPUT LOADS
Clep oep 0 15f   $ demux12 and dfb_mux inputs and wire
Clen oen 0 15f
Clop oop 0 15f
Clon oon 0 15f

* START STATE
* the even latch holds at t = 0 and its operating point needs one
.ic v(oep)={vdd} v(oen)={vdd-0.3}

.control
compose expe values 1 1 0 1 0 0 1 0 1 0 0 0 0 1 0 1 0 1 0 0 1 1 1 0 0 1 1 1 0 0 0 1 0 1 1 0 0 1 0 0 0 0 1 0 1 1 0 0
compose expo values 0 0 0 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 0 1 1 1 1 0 0 1 1 0 1 1 1 0 1 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1
tran 0.5p 6.05n
let voe = v(oep) - v(oen)
let voo = v(oop) - v(oon)
let vck = v(ckp) - v(ckn)
meas tran icce avg i(vcce) from=0.5n to=2.9n
meas tran icco avg i(vcco) from=0.5n to=2.9n
meas tran iddm avg i(vddm) from=0.5n to=2.9n
meas tran swing pp voe from=0.5n to=2.9n

* DECISIONS, EVEN AT THE FALLING EDGE THAT CLOSES ITS LATCH, ODD AT THE RISING
let loop_errors = 0
let force_a_errors = 0
let force_b_errors = 0
let settle = 0
let settle_fail = 0
let k = 0
while k < 48
  let te = 75.5e-12 + 125e-12*k
  let to = 13e-12 + 125e-12*(k+1)
  meas tran ve find voe at=$&te
  meas tran vo find voo at=$&to
  let be = ve gt 0
  let bo = vo gt 0
  let err = abs(be - expe[k]) + abs(bo - expo[k])
  if k < 24
    let loop_errors = loop_errors + err
  end
  if k >= 28
    if k < 36
      let force_a_errors = force_a_errors + err
    end
  end
  if k >= 40
    let force_b_errors = force_b_errors + err
  end

* SETTLING FROM THE CLOCK EDGE, LOOP PERIODS WHERE AN OUTPUT TOGGLES
  if k > 0
    if k < 24
      if expe[k] <> expe[k-1]
        let t1 = 10e-12 + 125e-12*k - 5e-12
        let t2 = t1 + 125e-12
        let tc = 0
        meas tran tc when voe=0 cross=1 from=$&t1 to=$&t2
        let ts = tc - t1 - 5e-12
        if tc < t1
          let settle_fail = settle_fail + 1
        end
        if ts > settle
          let settle = ts
        end
      end
      if expo[k] <> expo[k-1]
        let t1 = 72.5e-12 + 125e-12*k - 5e-12
        let t2 = t1 + 125e-12
        let tc = 0
        meas tran tc when voo=0 cross=1 from=$&t1 to=$&t2
        let ts = tc - t1 - 5e-12
        if tc < t1
          let settle_fail = settle_fail + 1
        end
        if ts > settle
          let settle = ts
        end
      end
    end
  end
  let k = k + 1
end
let mux_settle_ps = settle*1e12
let mux_settle_from_data_ps = mux_settle_ps - 9
let force_a_ok = force_a_errors eq 0
let force_b_ok = force_b_errors eq 0
let i_even_ma = -icce*1e3
let i_odd_ma = -icco*1e3
let i_vdd_ua = -iddm*1e6
let swing_mv = swing*1e3
print loop_errors force_a_ok force_b_ok mux_settle_ps mux_settle_from_data_ps settle_fail i_even_ma i_odd_ma i_vdd_ua swing_mv
.endc
.end
