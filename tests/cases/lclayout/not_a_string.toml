# Generator file test case: a generator given as a number
[generators]
inv_min = 1
