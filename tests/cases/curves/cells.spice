* The cells of bench demo
* ldo_core, extracted by the project
