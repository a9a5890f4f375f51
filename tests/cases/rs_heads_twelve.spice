* head contact count, known answer
.param rs_head_contacts = 12
