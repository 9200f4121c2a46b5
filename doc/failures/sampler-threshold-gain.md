# sampler: threshold gain off by a factor of two

The first preamp was sized for Re + 2re = 240 ohm, which gave 0.146 mV/uA in `sampler_tb` against the 0.24 mV/uA that the trim and h1 codes assume. With a resistor between the emitters and a tail under each side, the differential collector current is 2 vin/(Re + 2re), so the DAC current acts as (Re + 2re)/2 at the input. The HBT emitter and base resistances add about 50 ohm to the nominal sum as well. Re is now rppd w=2u l=2.55u, about 370 ohm, for 480 ohm in all.
