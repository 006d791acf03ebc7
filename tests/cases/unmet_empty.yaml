# An empty unmet list: the only state in which a release may be tagged.
[]
