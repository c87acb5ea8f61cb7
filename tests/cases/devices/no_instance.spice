* ==================================================================================================
* no_instance.spice: a subcircuit without instances
* ==================================================================================================

.subckt nothing A B
.ends
