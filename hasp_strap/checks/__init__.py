"""Layout checks of our own, for rules that no rule deck of the kit holds."""
