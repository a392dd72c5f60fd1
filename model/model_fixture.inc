* model_fixture.inc: the Verilog-A model (sontank_model.va) on the same bench
* side of the pins as the transistors (benches/drive_fixture.inc). The
* model's rf_out is the buffer's output into the mixer load (its gain was
* taken with that load), so no load is added here. The deck defines vrf and
* a .model card named sontank_fit with the parameters of its corner.
.include benches/drive_fixture.inc
Ndut vdd 0 rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5 sontank_fit
