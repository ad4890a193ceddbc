// ------------------------------------------------------------------------------
// preload.cpp   Lock-state preload lists for the co-simulated logic
// ------------------------------------------------------------------------------
#include "preload.h"

#include "table.h"

#include <cctype>
#include <sstream>

namespace meas {

namespace {

// ------------------------------------------------------------------------------
// Recursive-descent parser, C precedence
// ------------------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, long long>& variables)
        : text_(text), variables_(variables) {}

    long long parse()
    {
        long long value = bit_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected text");
        return value;
    }

private:
    const std::string& text_;
    const std::map<std::string, long long>& variables_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& why) const
    {
        throw MeasError(why + " at column " + std::to_string(position_ + 1) + " of '" + text_ + "'");
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(const std::string& symbol)
    {
        skip();
        if (text_.compare(position_, symbol.size(), symbol) != 0)
            return false;
        // "<" must not match "<<" and so on
        if (symbol.size() == 1 && position_ + 1 < text_.size() && text_[position_ + 1] == symbol[0] &&
            (symbol == "<" || symbol == ">"))
            return false;
        position_ += symbol.size();
        return true;
    }

    long long bit_or()
    {
        long long value = bit_xor();
        while (take("|"))
            value |= bit_xor();
        return value;
    }

    long long bit_xor()
    {
        long long value = bit_and();
        while (take("^"))
            value ^= bit_and();
        return value;
    }

    long long bit_and()
    {
        long long value = shift();
        while (take("&"))
            value &= shift();
        return value;
    }

    long long shift()
    {
        long long value = sum();
        for (;;) {
            bool left = take("<<");
            if (!left && !take(">>"))
                return value;
            long long amount = sum();
            if (amount < 0 || amount > 62)
                fail("shift out of range");
            value = left ? value << amount : value >> amount;
        }
    }

    long long sum()
    {
        long long value = product();
        for (;;) {
            if (take("+"))
                value += product();
            else if (take("-"))
                value -= product();
            else
                return value;
        }
    }

    long long product()
    {
        long long value = unary();
        for (;;) {
            char op = 0;
            if (take("*"))
                op = '*';
            else if (take("/"))
                op = '/';
            else if (take("%"))
                op = '%';
            else
                return value;
            long long right = unary();
            if (op == '*')
                value *= right;
            else if (right == 0)
                fail("division by zero");
            else if (op == '/')
                value = value / right - ((value % right != 0) && ((value < 0) != (right < 0)));
            else
                value = value % right;
        }
    }

    long long unary()
    {
        if (take("-"))
            return -unary();
        if (take("~"))
            return ~unary();
        if (take("("))
        {
            long long value = bit_or();
            if (!take(")"))
                fail("missing )");
            return value;
        }
        skip();
        if (take("{")) {
            size_t end = text_.find('}', position_);
            if (end == std::string::npos)
                fail("missing }");
            std::string name = text_.substr(position_, end - position_);
            auto found = variables_.find(name);
            if (found == variables_.end())
                fail("unknown variable {" + name + "}");
            position_ = end + 1;
            return found->second;
        }
        if (position_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[position_]))) {
            size_t used = 0;
            long long value = std::stoll(text_.substr(position_), &used, 0);
            position_ += used;
            if (position_ < text_.size() && std::isalnum(static_cast<unsigned char>(text_[position_])))
                fail("garbled number");
            return value;
        }
        fail("expected a number, {name} or (");
    }
};

}  // namespace

long long evaluate(const std::string& expression, const std::map<std::string, long long>& variables)
{
    return Parser(expression, variables).parse();
}

std::string expand_preload(const std::string& text, const std::map<std::string, long long>& variables,
                           const std::string& source)
{
    std::istringstream lines(text);
    std::ostringstream out;
    std::string line;
    int registers = 0;
    for (long number = 1; std::getline(lines, line); ++number) {
        auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        std::istringstream words(line);
        std::string path;
        if (!(words >> path))
            continue;
        std::string expression;
        std::getline(words, expression);
        if (expression.find_first_not_of(" \t\r") == std::string::npos)
            throw MeasError(source + ":" + std::to_string(number) + ": " + path + " has no value");

        long long value = 0;
        try {
            value = evaluate(expression, variables);
        } catch (const MeasError& error) {
            throw MeasError(source + ":" + std::to_string(number) + ": " + error.what());
        }
        out << path << " " << value << "\n";
        ++registers;
    }
    if (registers == 0)
        throw MeasError(source + ": no register");
    return out.str();
}

}  // namespace meas
