* amp_fixture.inc: the amplifier as the specification's benches see it.
* Netlist lines shared by the trim, noise, step, power, level, pads and ai
* decks: the bench side of the pins (drive_fixture.inc), the amplifier, and
* rf_out into the passive-mixer load, LO held: lo_p = vdd, lo_n = 0.
.include benches/drive_fixture.inc
xdut vdd 0 rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5 en sontank
xload rf_out vdd 0 0 mixer_load
