* no device models are needed by the made-up cells
