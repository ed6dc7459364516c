rload pad fixed 50
