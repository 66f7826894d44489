* Alkrest column with writes during conversions

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice
.include coupling_stimulus.inc

.include column_body.inc

.end
