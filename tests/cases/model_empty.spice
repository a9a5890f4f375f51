* ==============================================================================
* model_empty.spice   Header or netlist with no statement
* ==============================================================================
