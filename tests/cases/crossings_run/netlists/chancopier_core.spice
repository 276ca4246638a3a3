* extracted core of the case
