# Taiga-pump production and measurement code
