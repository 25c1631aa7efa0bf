* enable held high from the logic supply through 1 k; ready_n pulled up to it through 100 k
renable logic enable 1k
rready logic ready_n 100k
cready ready_n 0 50f
