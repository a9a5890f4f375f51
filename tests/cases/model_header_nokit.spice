* ==============================================================================
* model_header_nokit.spice   Model header that loads no kit devices
* ==============================================================================

.temp 27
.param mismatch_factor=1
