# Least breaks of each graph in tests/cases: as written, and over every form that reorders its
# series stacks. Each CDL works out its own figures or names the reference they come from.

[case_f_5_6]
written = 0
best = 0

[case_slide54]
written = 0
best = 0
split_slots = 0

[case_a_bc_d]
written = 1
best = 0
split_slots = 0

[case_mux2i_dual]
written = 0
best = 0

[case_mux2i_kit]
written = 2
best = 0

[case_four_odd]
written = 1
best = 0

[case_aoi21_2]
written = 0
best = 0

[case_oai222]
written = 1
best = 1

[case_bridge]
refused = "does not reduce"

# split_slots: the least slots split by a break in the best form; a best form with no break has
# none. Every form of a case that states it is compared with brute force.
[case_two_inverters]
written = 2
best = 2
split_slots = 1

[case_aoi221_c1_folded]
written = 1
best = 0
