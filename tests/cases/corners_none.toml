# A configuration whose corners are all elsewhere, and it includes nothing.
name = "adc10-none"
