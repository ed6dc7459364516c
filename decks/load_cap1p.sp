cload pad 0 1p
