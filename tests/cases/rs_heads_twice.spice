* head contact count given twice
.param rs_head_contacts = 12
.param rs_head_contacts = 24
