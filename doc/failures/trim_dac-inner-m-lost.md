# trim_dac: device multipliers lost under an m instance

The first trim_dac scaled its bit sources, diode and mirrors with `m=` on the device lines. In `dac_tb`, which instantiates one DAC plainly and one with `m=4`, the full scale came out at 110 uA instead of 100 uA, and code 31 gave +73 uA instead of -1.6 uA. The operating point showed `mult = 1` on every device of the plain instance and `mult = 4` on every device of the x4 one. Once any instance of a subcircuit carries `m`, ngspice replaces the `m` of the kit's MOS wrappers inside it with the instance's value instead of multiplying the two.

Devices inside trim_dac are now scaled by fingers of one unit width (`w` and `ng`), never by `m`. Unequal finger widths were tried first and gave a DNL of 10 LSB, because the narrow-width shift of the threshold voltage matters in weak inversion. With unit fingers, `dac_tb` at tt gives a DNL of 0.013 LSB and an INL of 0.05 LSB, and the x4 instance gives exactly four times the current. Any other cell that is instantiated with `m` must follow the same rule.
