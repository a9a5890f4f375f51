* head contact count of zero
.param rs_head_contacts = 0
