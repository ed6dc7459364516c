rload pad upper 50
vupper upper 0 {{upper}}
