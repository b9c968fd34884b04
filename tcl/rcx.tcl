# OpenRCX on one DEF: the independent extraction the kit's own SPEF is checked against.
# Fields ($$name) are filled by urcouplingreduce/rcx.py with string.Template.
read_lef {$tech_lef}
read_lef {$cells_lef}
read_def {$def_file}
# The SG13G2 rules file holds one corner (index 0); the corner name only labels it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {$rules}
write_spef {$spef_file}
