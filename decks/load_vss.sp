rload pad 0 50
