# A list of odd length in place of the dict

list name wake33 supply
