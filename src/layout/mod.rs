// Layout generators
