* Alkrest whole column

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice
.include column_stimulus.inc

.include column_body.inc

.end
