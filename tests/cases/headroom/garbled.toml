[[stack]
name = "x"
node = X
