// Matrix exponential and its integral for the channel's linear network

localparam int N = 11;

typedef real vector_t[N];
typedef real matrix_t[N][N];

function automatic void mat_mul(input matrix_t a, input matrix_t b, output matrix_t c);
    for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) begin
            real sum = 0.0;
            for (int k = 0; k < N; k++) sum += a[i][k] * b[k][j];
            c[i][j] = sum;
        end
endfunction

function automatic void mat_vec(input matrix_t a, input vector_t x, output vector_t y);
    for (int i = 0; i < N; i++) begin
        real sum = 0.0;
        for (int k = 0; k < N; k++) sum += a[i][k] * x[k];
        y[i] = sum;
    end
endfunction

// Phi = exp(A h) and Psi = integral of exp(A s) over 0..h, by Taylor series after scaling and
// squaring. The Taylor terms are summed until they fall under 1e-18 of the sum, which the scaling
// (norm of A h under 1/4) reaches by the 14th term.
function automatic void expm(input matrix_t a, input real h, input bit with_integral,
                             output matrix_t phi, output matrix_t psi);
    matrix_t scaled, power, next, product;
    real norm = 0.0;
    real factor, span;
    int squarings = 0;

    for (int i = 0; i < N; i++) begin
        real row = 0.0;
        for (int j = 0; j < N; j++) row += (a[i][j] < 0.0 ? -a[i][j] : a[i][j]) * h;
        if (row > norm) norm = row;
    end
    while (norm > 0.25) begin
        norm /= 2.0;
        squarings++;
    end
    span = h / (2.0 ** squarings);

    for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) begin
            scaled[i][j] = a[i][j] * span;
            power[i][j] = (i == j) ? 1.0 : 0.0;
            phi[i][j] = power[i][j];
            psi[i][j] = power[i][j] * span;
        end

    // series
    factor = 1.0;
    for (int order = 1; order <= 20; order++) begin
        real largest = 0.0;
        mat_mul(scaled, power, next);
        factor /= order;
        power = next;
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++) begin
                real term = power[i][j] * factor;
                phi[i][j] += term;
                if (with_integral) psi[i][j] += term * span / (order + 1);
                if ((term < 0.0 ? -term : term) > largest) largest = term < 0.0 ? -term : term;
            end
        if (largest < 1e-18) break;
    end

    // squaring
    for (int step = 0; step < squarings; step++) begin
        if (with_integral) begin
            mat_mul(phi, psi, product);
            for (int i = 0; i < N; i++)
                for (int j = 0; j < N; j++) psi[i][j] += product[i][j];
        end
        mat_mul(phi, phi, product);
        phi = product;
    end
endfunction
