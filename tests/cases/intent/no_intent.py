# a stick-like file with no intent
name = "fa_1"
