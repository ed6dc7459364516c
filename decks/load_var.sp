rload pad iovdd 50
