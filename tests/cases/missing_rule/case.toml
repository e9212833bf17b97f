expect = "rule 'Cnt_f' is not in the rule table"
drop_rule = "Cnt_f"
