refin leakage check {{CELL}} {{STATE}}

* MODELS AND CELL
.include "{{MODEL_CARD}}"
.include "{{CELL_NETLIST}}"
.temp {{TEMPERATURE}}

* SUPPLIES
VVSS vss 0 0
VVDD vdd 0 {{VDD}}

* HELD INPUTS
{{INPUT_SOURCES}}

* CELL
* Signal ports that are not held inputs are left open.
XCELL {{CELL_NODES}} {{CELL}}

* OPERATING POINT
* Batch mode prints the node voltages and source currents of the operating point; nomod keeps the
* model cards out of the log.
.option nomod
.op

.end
