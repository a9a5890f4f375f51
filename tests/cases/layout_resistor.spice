* ==============================================================================
* layout_resistor.spice   Deck with an element the layout script cannot draw
* ==============================================================================

.subckt top a b

R1     a b 1k

.ends top
