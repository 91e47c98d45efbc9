refin path check {{TITLE}}

* CELLS
* Each corner netlist carries the corner's model cards; ngspice takes the repeated cards as they are.
{{INCLUDES}}
.temp {{TEMPERATURE}}

* SUPPLIES
VVSS vss 0 0
VVDD vdd 0 {{VDD}}

* PRIMARY INPUT
VINPUT path_in 0 PWL({{INPUT_PWL}})

* STAGES, THEIR FANOUT AND THE OUTPUT LOAD
{{CIRCUIT}}

* TRANSIENT
.option autostop
.tran {{STEP_PS}}p {{STOP_PS}}p 0 {{STEP_PS}}p

* MEASURES
.meas tran output_start FIND v({{OUTPUT_NODE}}) AT={{EDGE_START_PS}}p
{{STAGE_MEASURES}}
.meas tran path_delay TRIG v(path_in) VAL={{INPUT_LEVEL}} {{INPUT_EDGE}}=1 TARG v({{OUTPUT_NODE}}) VAL={{OUTPUT_LEVEL}} {{OUTPUT_EDGE}}=1

.end
