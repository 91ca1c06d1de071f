name = "toy"
[[corner]
name = "tt"
