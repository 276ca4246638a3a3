kind = "models"

[[spec]]
name = "nl"
