# case: an empty unmet list
