* extracted core
