rload mid 0 3k
