[bench.alpha]
seconds = 100.0
post_seconds = 2.0
measured = "test case
