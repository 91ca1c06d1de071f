# a table of times for toy.toml, in the form python3 -m walp.ci_budget writes

[bench.alpha]
seconds = 100.0
post_seconds = 2.0
measured = "test case"

[bench.beta]
seconds = 50.0
post_seconds = 0.0
measured = "test case"

[step.venv]
seconds = 60.0
parallel = false
measured = "test case"

[step.make_test]
seconds = 60.0
parallel = false
measured = "test case"

[step.cells]
seconds = 60.0
command = "python3 -m walp.cells"
parallel = false
measured = "test case"

[step.benches]
seconds = 60.0
parallel = false
measured = "test case"

[step.cells_drc]
seconds = 20.0
parallel = true
measured = "test case"

[step.cells_lvs]
seconds = 20.0
parallel = true
measured = "test case"

[step.cells_pex]
seconds = 20.0
parallel = true
measured = "test case"

[step.follower_drc]
seconds = 20.0
parallel = true
estimate = "test case"

[step.follower_lvs]
seconds = 20.0
parallel = true
estimate = "test case"

[step.follower_pex]
seconds = 20.0
parallel = true
estimate = "test case"
