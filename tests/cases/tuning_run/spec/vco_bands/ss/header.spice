* ss
* made-up header written by case_files() in tests/test_plot_tuning.py
.option seed=1 
.temp 125
.param vdd=1.14
