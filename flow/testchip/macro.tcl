# dac6 placement

# Place the macro on the site grid, with room below it for the code buffers
place_macro -macro_name dac -location {68.0 65.36} -orientation R0
