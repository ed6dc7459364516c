cload pad 0 10p
