# Generator file test case: names lclayout for the generator tests' inv_min
[generators]
inv_min = "lclayout"
