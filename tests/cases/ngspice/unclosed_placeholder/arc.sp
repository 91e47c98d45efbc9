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
CLOAD output 0 {{LOAD_FF

* TRANSIENT
* autostop ends the run once every measure is in, so the stop time can be generous.
.option autostop
.save v(input) v(output)
.tran {{STEP_PS}}p {{STOP_PS}}p 0 {{STEP_PS}}p

* MEASURES
* The output edge is not assumed: both measures look for the first crossing either way,
* and the sign of transition tells whether the output rose or fell.
.meas tran output_start FIND v(output) AT={{EDGE_START_PS}}p
.meas tran delay TRIG v(input) VAL={{INPUT_LEVEL}} {{INPUT_EDGE}}=1 TARG v(output) VAL={{OUTPUT_LEVEL}} CROSS=1
.meas tran transition TRIG v(output) VAL={{SLEW_LOWER_LEVEL}} CROSS=1 TARG v(output) VAL={{SLEW_UPPER_LEVEL}} CROSS=1

.end
