* ==============================================================================
* rs_heads.spice   Drawn contact count of each head of Rs
* ==============================================================================
* Both heads are drawn alike. The layout prints its count, and a test holds
* it equal to this value.

.param rs_head_contacts = 82
