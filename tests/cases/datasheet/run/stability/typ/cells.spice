not a cells file
