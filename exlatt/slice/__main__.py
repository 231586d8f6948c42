"""python3 -m exlatt.slice --out build writes the schematics and Verilog models of the gates and slices."""

from exlatt.slice import views

views.main()
