cload pad 0 5p
