# Macro model for integration

This folder holds the macro for simulation inside your own design:
`dobrix_macro.sv` (the control logic's RTL around the analog top's model),
`dobrix_analog.sv` (the event-driven real-number model of the analog top),
`example_top.sv` (a short top to copy), `macro_compare.sv` (the logic bench's
top that runs the RTL around this model and around the Python loop model)
and `params.py` (writes the model's parameter file, `make views
CORNER=...`). The datasheet's Integration section gives the ports, the
parameters, the commands, the timing and the warnings.
