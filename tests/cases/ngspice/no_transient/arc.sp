refin arc check {{CELL}} {{INPUT_PIN}} to {{OUTPUT_PIN}}

* MODELS AND CELL
.include "{{MODEL_CARD}}"
.include "{{CELL_NETLIST}}"
.temp {{TEMPERATURE}}

* SUPPLIES
VVSS vss 0 0
VVDD vdd 0 {{VDD}}

* INPUT EDGE AND HELD INPUTS
VINPUT input 0 PWL({{INPUT_PWL}})
{{SIDE_SOURCES}}

* CELL AND LOAD
XCELL {{CELL_NODES}} {{CELL}}
CLOAD output 0 {{LOAD_FF}}f

* TRANSIENT
* autostop ends the run once every crossing measure is in, so the stop time can be generous.
* It does not fire while window charge measures are pending, so those runs go to the stop time.
.option autostop{{ACCOUNTING}}
.save v(input) v(output) i(VVDD) i(VVSS) i(VINPUT)

* MEASURES
.meas tran output_start FIND v(output) AT={{EDGE_START_PS}}p
{{EDGE_MEASURES}}
{{WINDOW_MEASURES}}

.end
