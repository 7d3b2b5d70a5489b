* common bench fixture: the bench sources and the levels above the leaf cells

.include sources.inc
.include ../spice/orgel_trim.spice
.include ../spice/orgel_core.spice
